phosc count bench: whole macro with its counter, pH 4, 7 and 10, 20 us gates
* row count_error reads err_counts; f from RING (before C_0) in the same window as COUNT, and
* RING and FOUT edges must be equal (R4). Windows open 2 us after each step, over 10 R_EL*C_G
* (0.14 us on the settle bench).
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
* pH as a voltage (1 V a pH unit): 4 until 27 us, 7 until 50 us, then 10
vph ph 0 PWL(0 4 27u 4 27.01u 7 50u 7 50.01u 10)
bel vel 0 v = {vg7} + 1.98416e-4 * (temper + 273.15) * (v(ph) - 7)
rel vel vsg 1meg
* gates: 6 to 26 us, 29 to 49 us, 52 to 72 us
vgate gate 0 PWL(0 0 6u 0 6.0001u {vdd} 26u {vdd} 26.0001u 0 29u 0 29.0001u {vdd} 49u {vdd} 49.0001u 0
+ 52u 0 52.0001u {vdd} 72u {vdd} 72.0001u 0)
vrst rst_n 0 PWL(0 0 1u 0 1.0001u {vdd})
vo6 o6 0 {vdd}
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 {vdd}
vg0 g0 0 0
* start-up kick: RING held at 2/3 of vdd for the operating point (see the transfer bench)
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
.include benches/counter_bridges.sp
.control
set num_threads=1
save v(xdut.ring) v(fout) v(cnt) v(done) v(vdd)
tran 1n 73u
let vth = v(vdd)[0] / 2
let n = length(time)
let tt = time[1,n-1]
let rr = v(xdut.ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
let ef = (rr[0,n-2] - rr[1,n-1]) gt 0.5
let fo = v(fout) gt vth
let eo = (fo[1,n-1] - fo[0,n-2]) gt 0.5
let err_counts = 0
let edge_mismatch = 0
foreach w 4 7 10
  if $w = 4
    let t0 = 6u
  end
  if $w = 7
    let t0 = 29u
  end
  if $w = 10
    let t0 = 52u
  end
  let t1 = t0 + 20u
* ring frequency over the gate
  let m = (tt gt t0) * (tt lt t1)
  let nr = mean(er * m) * length(m)
  let ring_ok = nr ge 10
  if ring_ok
    let tsel = tt * er * m
    let tlast = maximum(tsel)
    let tfirst = minimum(tsel + (1 - er * m) * 1)
    let f = (nr - 1) / (tlast - tfirst)
  else
    let f = 0
  end
* ring and fout edges between the first ring falls after the gate's edges
  let ta = minimum(tt * ef * (tt gt t0) + (1 - ef * (tt gt t0)) * 1)
  let tb = minimum(tt * ef * (tt gt t1) + (1 - ef * (tt gt t1)) * 1)
  let mm = (tt gt ta) * (tt le tb)
  let ring_edges = mean(er * mm) * length(mm)
  let fout_edges = mean(eo * mm) * length(mm)
* count 5 ns after done rises
  let cv = -1
  let tdr = -1
  meas tran tdr when v(done)=0.5 rise=1 td=$&t1
  let tc = tdr + 5n
  meas tran cv find v(cnt) at=$&tc
* a window the ring or buffer failed in scores the gate's capacity at 60 MHz
  let ft = f * 20u
  let err = abs(cv - ft)
  if ring_ok = 0
    let err = 1200
    echo "note: RING made fewer than 10 rising edges in the pH $w window"
  end
  if ring_edges ne fout_edges
    let err = 1200
    echo "note: RING and FOUT edges differ in the pH $w window"
  end
  if err > err_counts
    let err_counts = err
  end
  let mis = abs(ring_edges - fout_edges)
  if mis > edge_mismatch
    let edge_mismatch = mis
  end
  let fm = f / 1e6
  let cvi = nint(cv)
  echo "count_ph$w = $&cvi"
  echo "f_mhz_ph$w = $&fm"
  echo "ft_ph$w = $&ft"
  echo "ring_edges_ph$w = $&ring_edges"
  echo "fout_edges_ph$w = $&fout_edges"
end
echo "err_counts = $&err_counts"
echo "edge_mismatch = $&edge_mismatch"
.endc
.end
