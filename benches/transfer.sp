phosc transfer bench: frequency against gate voltage over the 410 mV span, reset codes
* rows nonlinearity, zero_scale, span: f from RING at 9 gate levels over 410 mV, reset codes.
* tighter truncation-error control: with the default trtol (7) the ring's period scattered by
* +/-0.3 ns from period to period and the 10-period figures by +/-1 %
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
* electrode: 9 levels, each held for its t_k (7, 5.4, 4.5, 4, 3.6, 3.3, 3.1, 2.9, 2.8 us: 1.5 us of
* settling and 11 edges at 0.7 of the ss_cold schematic frequency, since the extracted core runs
* slower), 10 ns ramps
vel vel 0 PWL(0 {vg7-0.205}
+ 7u {vg7-0.205} 7.01u {vg7-0.15375}
+ 12.4u {vg7-0.15375} 12.41u {vg7-0.1025}
+ 16.9u {vg7-0.1025} 16.91u {vg7-0.05125}
+ 20.9u {vg7-0.05125} 20.91u {vg7}
+ 24.5u {vg7} 24.51u {vg7+0.05125}
+ 27.8u {vg7+0.05125} 27.81u {vg7+0.1025}
+ 30.9u {vg7+0.1025} 30.91u {vg7+0.15375}
+ 33.8u {vg7+0.15375} 33.81u {vg7+0.205}
+ 36.6u {vg7+0.205})
rel vel vsg 1meg
* reset codes: offset 64 = 1000000, gain 42 = 101010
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
* start-up: the transient starts from the operating point with RING held at 2/3 of vdd (.ic, no
* uic), so the ring leaves its metastable equilibrium at once, as noise makes it do in silicon
* (from the operating point alone it grows slowly: docs/notes/starve_mirror.md). The start-up
* from VDD = 0 is the startup deck (benches/startup.sp).
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
.control
set num_threads=1
save v(xdut.ring) v(vdd)
tran 1n 36.6u
let starts = vector(10)
let starts[0] = 0
let starts[1] = 7u
let starts[2] = 12.4u
let starts[3] = 16.9u
let starts[4] = 20.9u
let starts[5] = 24.5u
let starts[6] = 27.8u
let starts[7] = 30.9u
let starts[8] = 33.8u
let starts[9] = 36.6u
let vth = v(vdd)[0] / 2
let f = vector(9)
let ok = 1
foreach k 0 1 2 3 4 5 6 7 8
  let td = starts[$k] + 1.5u
  let te = starts[$k + 1]
  meas tran ta when v(xdut.ring)=vth rise=1 td=$&td
  meas tran tb when v(xdut.ring)=vth rise=11 td=$&td
  if tb > te
    let ok = 0
  end
  let f[$k] = 10 / (tb - ta) / 1e6
  let fk = f[$k]
  echo "f_mhz_pt$k = $&fk"
end
let span = f[8] - f[0]
let worst = 0
foreach k 0 1 2 3 4 5 6 7 8
  let dev = f[$k] - (f[0] + span * $k / 8)
  if abs(dev) > abs(worst)
    let worst = dev
  end
end
let nl = abs(worst) / span * 100
let nls = worst / span * 100
let f0 = f[0]
if ok > 0
  echo "f_zero_mhz = $&f0"
  echo "f_span_mhz = $&span"
  echo "nl_pct = $&nl"
  echo "nl_signed_pct = $&nls"
else
  echo "Error: a point's 11th edge fell past the point's end; the run is void"
end
.endc
.end
