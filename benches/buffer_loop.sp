phosc buffer_loop bench: loop gain of the buffer's self-biased inverter (the replica), broken at its input
* row buffer_phase_margin: T = -v(vm)/v(g) with vinj in series at the replica's gate, IN low and high;
* vm carries R_F to x, C_0 and C_X, as in the buffer.
vdd vdd 0 {vdd}
vin in 0 {vdd*in_high}
.param in_high=0
xcoupling vdd 0 in x vm buffer_coupling
vinj g vm dc 0 ac 1
xinverters vdd 0 x vm g out buffer_inverters
* the route and the counter's clock buffer
cout out 0 20f
.control
set num_threads=1
let pm = vector(2)
let fu = vector(2)
let vmv = vector(2)
let t0 = vector(2)
foreach k 0 1
  if $k = 1
    alterparam in_high = 1
    reset
  end
  op
  let vmv[$k] = v(g)
  ac dec 100 100 10g
  let t = -v(vm) / v(g)
  let tmag = mag(t)
  let tph = cph(t) * 180 / pi
  meas ac fx when tmag=1 fall=1
  meas ac phx find tph at=fx
  let pm[$k] = 180 + phx
  let fu[$k] = fx / 1e6
  let t0[$k] = db(tmag[0])
end
let w = pm[0] le pm[1] ? 0 : 1
let pm_deg = pm[w]
let ugf_mhz = fu[w]
let pm_in_low = pm[0]
let pm_in_high = pm[1]
let ugf_in_low = fu[0]
let ugf_in_high = fu[1]
let t0_in_low = t0[0]
let t0_in_high = t0[1]
let vm_in_low = vmv[0]
let vm_in_high = vmv[1]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_in_low_deg = $&pm_in_low"
echo "pm_in_high_deg = $&pm_in_high"
echo "ugf_in_low_mhz = $&ugf_in_low"
echo "ugf_in_high_mhz = $&ugf_in_high"
echo "t0_in_low_db = $&t0_in_low"
echo "t0_in_high_db = $&t0_in_high"
echo "v_m_in_low = $&vm_in_low"
echo "v_m_in_high = $&vm_in_high"
.endc
.end
