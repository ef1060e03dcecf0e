phosc typ: the whole macro at typical, pH 4 to 10 as gate steps, 20 us gates
* row typical_function reads err_counts; `make typ` prints count_phN and f_mhz_phN.
* Trim codes of the trim bench at tt on the extracted core (offset 60, gain 31), so a gate reads
* about 100 to 300 counts.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u

* electrode: V_G7 + S_N(T) * (pH - 7) through R_EL, a step every 24 us
vph ph 0 PWL(0 4 24.0u 4 24.01u 5 48.0u 5 48.01u 6 72.0u 6 72.01u 7 96.0u 7 96.01u 8 120.0u 8 120.01u 9
+ 144.0u 9 144.01u 10)
bel vel 0 v = {vg7} + 1.98416e-4 * (temper + 273.15) * (v(ph) - 7)
rel vel vsg 1meg

* gates open 3 us after each step
vgate gate 0 PWL(0 0 3.0u 0 3.0001u {vdd} 23.0u {vdd} 23.0001u 0
+ 27.0u 0 27.0001u {vdd} 47.0u {vdd} 47.0001u 0 51.0u 0 51.0001u {vdd} 71.0u {vdd} 71.0001u 0
+ 75.0u 0 75.0001u {vdd} 95.0u {vdd} 95.0001u 0
+ 99.0u 0 99.0001u {vdd} 119.0u {vdd} 119.0001u 0
+ 123.0u 0 123.0001u {vdd} 143.0u {vdd} 143.0001u 0
+ 147.0u 0 147.0001u {vdd} 167.0u {vdd} 167.0001u 0)
vrst rst_n 0 PWL(0 0 1u 0 1.0001u {vdd})

* offset 60 = 0111100, gain 31 = 011111
vo6 o6 0 0
vo5 o5 0 {vdd}
vo4 o4 0 {vdd}
vo3 o3 0 {vdd}
vo2 o2 0 {vdd}
vo1 o1 0 0
vo0 o0 0 0
vg5 g5 0 0
vg4 g4 0 {vdd}
vg3 g3 0 {vdd}
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* start-up kick, as in the transfer bench
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
.include benches/counter_bridges.sp

.control
set num_threads=1
save v(xdut.ring) v(fout) v(cnt) v(done) v(vdd)
tran 1n 168u
let vth = v(vdd)[0] / 2
let n = length(time)
let tt = time[1,n-1]
let rr = v(xdut.ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
let ef = (rr[0,n-2] - rr[1,n-1]) gt 0.5
let fo = v(fout) gt vth
let eo = (fo[1,n-1] - fo[0,n-2]) gt 0.5
let err_counts = 0
foreach w 4 5 6 7 8 9 10
  let t0 = ($w - 4) * 24u + 3u
  let t1 = t0 + 20u

* ring frequency over the gate
  let m = (tt gt t0) * (tt lt t1)
  let nr = mean(er * m) * length(m)
  let f = 0
  if nr ge 10
    let tsel = tt * er * m
    let f = (nr - 1) / (maximum(tsel) - minimum(tsel + (1 - er * m) * 1))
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
  let err = abs(cv - f * 20u)
  if nr lt 10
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
  let fm = f / 1e6
  let cvi = nint(cv)
  echo "count_ph$w = $&cvi"
  echo "f_mhz_ph$w = $&fm"
end
echo "err_counts = $&err_counts"
.endc
.end
