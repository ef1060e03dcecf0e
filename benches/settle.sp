phosc settle bench: how long V_SG and f take to follow an electrode step (R_EL = 1 Mohm)
* the electrode steps from pH 4 to pH 10 at 25 C at 2 us; reset codes. Prints the gate's lag
* v(vel) - v(vsg) and f over 10 periods from a given time after the step, for the benches' holds.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
vel vel 0 PWL(0 {vg7-0.1775} 2u {vg7-0.1775} 2.01u {vg7+0.1775})
rel vel vsg 1meg
* reset codes: offset 64, gain 42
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
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
.control
set num_threads=1
save v(xdut.ring) v(vdd) v(vel) v(vsg)
tran 1n 12u
let vth = v(vdd)[0] / 2
foreach d 0.5 1 1.5 2 3 4 6 9
  let tm = 2.01u + $d * 1u
  meas tran vl find v(vel) at=$&tm
  meas tran vs find v(vsg) at=$&tm
  let lag = (vl - vs) * 1000
  echo "lag_mv_at_$d = $&lag"
end
foreach d 1 1.5 2 3 4 6
  let td = 2.01u + $d * 1u
  meas tran ta when v(xdut.ring)=vth rise=1 td=$&td
  meas tran tb when v(xdut.ring)=vth rise=11 td=$&td
  let f = 10 / (tb - ta) / 1e6
  echo "f_mhz_from_$d = $&f"
end
.endc
.end
