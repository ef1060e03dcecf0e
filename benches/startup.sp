phosc start-up: the whole macro and its counter from VDD = 0, no initial condition
* row startup reads err_counts; VDD and IBIAS ramp from 0 in 2 us, the electrode sits at the
* low end of the span (slowest ring), one 10 us gate from 8 us.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 PWL(0 0 2u {vdd})
ib vdd ibias PWL(0 0 2u 2u)
vel vel 0 {vg7-0.205}
rel vel vsg 1meg
vgate gate 0 PWL(0 0 8u 0 8.0001u {vdd} 18u {vdd} 18.0001u 0)
vrst rst_n 0 PWL(0 0 3u 0 3.0001u {vdd})
vo6 o6 0 PWL(0 0 2u {vdd})
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
vg5 g5 0 PWL(0 0 2u {vdd})
vg4 g4 0 0
vg3 g3 0 PWL(0 0 2u {vdd})
vg2 g2 0 0
vg1 g1 0 PWL(0 0 2u {vdd})
vg0 g0 0 0
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
.include benches/counter_bridges.sp
.control
set num_threads=1
save v(xdut.ring) v(fout) v(cnt) v(done) v(vdd)
* DONE rises some FOUT periods after GATE falls: 2 us leaves room for 2.5 MHz
tran 1n 20u
let vth = v(vdd)[length(v(vdd)) - 1] / 2
let n = length(time)
let tt = time[1,n-1]
let rr = v(xdut.ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
let ef = (rr[0,n-2] - rr[1,n-1]) gt 0.5
let fo = v(fout) gt vth
let eo = (fo[1,n-1] - fo[0,n-2]) gt 0.5
let up = er * (tt gt 2u)
let t_first_edge_us = minimum(tt * up + (1 - up) * 1) * 1e6

* ring frequency over the gate
let m = (tt gt 8u) * (tt lt 18u)
let nr = mean(er * m) * length(m)
let f = 0
if nr ge 10
  let tsel = tt * er * m
  let f = (nr - 1) / (maximum(tsel) - minimum(tsel + (1 - er * m) * 1))
end

* ring and fout edges between the first ring falls after the gate's edges
let ta = minimum(tt * ef * (tt gt 8u) + (1 - ef * (tt gt 8u)) * 1)
let tb = minimum(tt * ef * (tt gt 18u) + (1 - ef * (tt gt 18u)) * 1)
let mm = (tt gt ta) * (tt le tb)
let ring_edges = mean(er * mm) * length(mm)
let fout_edges = mean(eo * mm) * length(mm)

* count 5 ns after done rises
meas tran tdr when v(done)=0.5 rise=1 td=18u
let tc = tdr + 5n
meas tran cv find v(cnt) at=$&tc

* a ring that never started, or a buffer that dropped or added edges, scores the gate's
* capacity at 60 MHz: an empty window would otherwise read 0 against f = 0 (R18)
let err_counts = abs(cv - f * 10u)
if nr lt 10
  let err_counts = 1200
  echo "note: RING made fewer than 10 rising edges in the gate"
end
if ring_edges ne fout_edges
  let err_counts = 1200
  echo "note: RING and FOUT edges differ in the gate"
end
let f_mhz = f / 1e6
let count = nint(cv)
echo "t_first_edge_us = $&t_first_edge_us"
echo "f_mhz = $&f_mhz"
echo "ring_edges = $&ring_edges"
echo "fout_edges = $&fout_edges"
echo "count = $&count"
echo "err_counts = $&err_counts"
.endc
.end
