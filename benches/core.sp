phosc core bench: frequency of the drawn core against gate voltage over the 410 mV span
* row core_nonlinearity (phosc_core.toml): the core alone at gain 42, bench sources at its ports.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
* bench sources at the core's ports: VCAS as the bias cell gives it (1.03 to 1.12 V over the
* corners, stack bench) through a bias line's impedance, and the offset DAC's current at code 64
* into D (I_P + 64 I_U: 4.0 uA at tt, 3.7 to 4.4 uA over the corners, stack bench)
vcas0 vcas0 0 1.05
rcas vcas0 vcas 100k
ioff vdd d 4u
* electrode: 9 levels over V_G7 +/- 205 mV, each held 1.5 us plus 11 edges at 0.7 of the ss_cold
* schematic frequency, 10 ns ramps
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
* gain code 42 = 101010
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 {vdd}
vg0 g0 0 0
xdut vdd 0 vsg vcas d g5 g4 g3 g2 g1 g0 a phosc_core
* the buffer's input inverter (2.7 to 3.1 fF, buffer bench)
ca a 0 3f
* A held at 2/3 of vdd for the operating point, so the ring leaves its metastable point at once
.ic v(a)={2*vdd/3}
.control
set num_threads=1
save v(a) v(vdd)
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
  meas tran ta when v(a)=vth rise=1 td=$&td
  meas tran tb when v(a)=vth rise=11 td=$&td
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
