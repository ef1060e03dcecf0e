phosc start-up bench: the whole macro and its counter from VDD = 0 (R8)
* Design bench `startup` (no row yet). VDD ramps from 0 to vdd in 2 us and IBIAS from 0 to 2 uA
* with it (the bench's bias generator shares the supply); no .ic: the ring must start by itself.
* Electrode at V_G7 - 205 mV (the low end of the span, the slowest ring), reset codes.
* One 10 us gate from 8 us to 18 us; the counter's reset is released at 3 us.
* Printed: t_first_edge_us (RING's first rising edge through vdd/2 after VDD is up), f_mhz (RING
* over the gate), ring_edges and fout_edges (rising edges of each within the gate, between RING
* falls), count (COUNT 5 ns after DONE rises), err_counts = |count - f * 10 us|.
.include spice/phosc_analog.spice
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
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout ring phosc_analog
.include benches/counter_bridges.sp
.control
set num_threads=1
save v(ring) v(fout) v(cnt) v(done) v(vdd)
tran 1n 19u
let vth = v(vdd)[length(v(vdd)) - 1] / 2
let n = length(time)
let tt = time[1,n-1]
let rr = v(ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
let ef = (rr[0,n-2] - rr[1,n-1]) gt 0.5
let fo = v(fout) gt vth
let eo = (fo[1,n-1] - fo[0,n-2]) gt 0.5
let up = er * (tt gt 2u)
let t_first_edge_us = minimum(tt * up + (1 - up) * 1) * 1e6
let m = (tt gt 8u) * (tt lt 18u)
let nr = mean(er * m) * length(m)
let tsel = tt * er * m
let f = (nr - 1) / (maximum(tsel) - minimum(tsel + (1 - er * m) * 1))
let ta = minimum(tt * ef * (tt gt 8u) + (1 - ef * (tt gt 8u)) * 1)
let tb = minimum(tt * ef * (tt gt 18u) + (1 - ef * (tt gt 18u)) * 1)
let mm = (tt gt ta) * (tt le tb)
let ring_edges = mean(er * mm) * length(mm)
let fout_edges = mean(eo * mm) * length(mm)
meas tran tdr when v(done)=0.5 rise=1 td=18u
let tc = tdr + 5n
meas tran cv find v(cnt) at=$&tc
let err_counts = abs(cv - f * 10u)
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
