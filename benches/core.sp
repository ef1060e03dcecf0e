phosc core bench: frequency of the drawn core against gate voltage over the 410 mV span
* row core_nonlinearity (phosc_core.toml): the core at gain 42, fed by the drawn bias and offset
* DAC at reset codes; f over 20 periods a point.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
* the drawn bias cell and offset DAC at its ports, as in the macro (offset code 64 = 1000000)
ib vdd ibias 2u
xbias vdd 0 ibias nref bias
xoffset vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac
vo6 o6 0 {vdd}
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
* electrode: 9 levels over V_G7 +/- 205 mV, each held 1.5 us plus 21 edges at 0.7 of the ss_cold
* schematic frequency, 10 ns ramps
vel vel 0 PWL(0 {vg7-0.205}
+ 12.5u {vg7-0.205} 12.51u {vg7-0.15375}
+ 21.8u {vg7-0.15375} 21.81u {vg7-0.1025}
+ 29.3u {vg7-0.1025} 29.31u {vg7-0.05125}
+ 35.8u {vg7-0.05125} 35.81u {vg7}
+ 41.5u {vg7} 41.51u {vg7+0.05125}
+ 46.6u {vg7+0.05125} 46.61u {vg7+0.1025}
+ 51.3u {vg7+0.1025} 51.31u {vg7+0.15375}
+ 55.6u {vg7+0.15375} 55.61u {vg7+0.205}
+ 59.7u {vg7+0.205})
rel vel vsg 1meg
* gain code 42 = 101010
vg5 g5 0 {vdd}
vg4 g4 0 0
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 {vdd}
vg0 g0 0 0
xdut vdd 0 vsg d g5 g4 g3 g2 g1 g0 a phosc_core
* the buffer's input inverter (3.2 to 3.6 fF, buffer bench)
ca a 0 3.4f
* A held at 2/3 of vdd for the operating point, so the ring leaves its metastable point at once
.ic v(a)={2*vdd/3}
.control
set num_threads=1
save v(a) v(vdd)
tran 1n 59.7u
let starts = vector(10)
let starts[0] = 0
let starts[1] = 12.5u
let starts[2] = 21.8u
let starts[3] = 29.3u
let starts[4] = 35.8u
let starts[5] = 41.5u
let starts[6] = 46.6u
let starts[7] = 51.3u
let starts[8] = 55.6u
let starts[9] = 59.7u
let vth = v(vdd)[0] / 2
let f = vector(9)
let ok = 1
foreach k 0 1 2 3 4 5 6 7 8
  let td = starts[$k] + 1.5u
  let te = starts[$k + 1]
  meas tran ta when v(a)=vth rise=1 td=$&td
  meas tran tb when v(a)=vth rise=21 td=$&td
  if tb > te
    let ok = 0
  end
  let f[$k] = 20 / (tb - ta) / 1e6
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
  echo "Error: a point's 21st edge fell past the point's end; the run is void"
end
.endc
.end
