phosc stack margin bench: the starving mirror's saturation margins, its fall current, its bias lines and the ring's floor
* The running macro at the top of the span (V_G7 + 205 mV), offset 0, gain 63, over 10 RING
* periods after 4 us. Rows:
* cascode_margin (margin_mv): the least V_DS - V_DSAT of the four cascodes and four bottom devices
*   over the periods. V_DSAT comes from replicas of the same size in this deck, driven by copies of
*   the macro's node voltages at every time point, so their operating point is the drawn device's.
* ring_floor (floor_headroom_v): the level at which the next stage's pull-up takes over (the gate
*   voltage at which a replica of the ring's pfet, drain at vdd/2, sources I_R) less RING's low level.
* fall_current (fall_error_pct): the third cascode's mean current during its stage's falls (RING
*   falling from 0.9 vdd to vdd/2) against I_R (the diode side's cascode, mean over the periods),
*   as |error| in %; fall_error_signed_pct beside it. Both from the cascode replicas.
* bias_ripple (ripple_mv): the larger peak to peak of VCAS and VKEEP over the periods.
* Printed too: s_fall_v, the mean S3 level during the same falls (the stack and noise benches hold
*   S there), and the levels of VCAS, VKEEP, X3 and S3's clamp.
* Probes: IN, S1..S3, VCAS and VKEEP are nets of phosc_core; XD, X1..X3 nets of its starving
* mirror (labelled xstarve_XD.. in the drawn core, so that one name serves both netlists).
.option trtol=1
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
vel vel 0 {vg7+0.205}
rel vel vsg 1meg
vo6 o6 0 0
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
vg5 g5 0 {vdd}
vg4 g4 0 {vdd}
vg3 g3 0 {vdd}
vg2 g2 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f

* copies of the stack's nodes (inner nets named in the drawn core)
ein cin 0 xdut.xcore.in 0 1
ecas ccas 0 xdut.xcore.vcas 0 1
ekeep ckeep 0 xdut.xcore.vkeep 0 1
exd cxd 0 xdut.xcore.xstarve.xd 0 1
ex1 cx1 0 xdut.xcore.xstarve.x1 0 1
ex2 cx2 0 xdut.xcore.xstarve.x2 0 1
ex3 cx3 0 xdut.xcore.xstarve.x3 0 1
es1 cs1 0 xdut.xcore.s1 0 1
es2 cs2 0 xdut.xcore.s2 0 1
es3 cs3 0 xdut.xcore.s3 0 1
* replicas: bottom devices W/L 24/12, cascodes 8/0.5, two fingers each (starve_mirror's sizes)
xbd cxd cin 0 0 sky130_fd_pr__nfet_01v8 W=24 L=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xb1 cx1 cin 0 0 sky130_fd_pr__nfet_01v8 W=24 L=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xb2 cx2 cin 0 0 sky130_fd_pr__nfet_01v8 W=24 L=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xb3 cx3 cin 0 0 sky130_fd_pr__nfet_01v8 W=24 L=12 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xcd cin ccas cxd 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc1 cs1 ccas cx1 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2 cs2 ccas cx2 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc3 cs3 ccas cx3 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* the ring's pull-up (hvt 24/0.35, two fingers), drain at vdd/2, gate swept after the transient
xpu dpu gpu vdd vdd sky130_fd_pr__pfet_01v8_hvt W=24 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.29 ps=24.58
vgpu gpu 0 0
vdpu dpu 0 {vdd/2}
.control
set num_threads=1
save v(xdut.ring) v(vdd) i(vdpu) v(cin) v(ccas) v(ckeep) v(cxd) v(cx1) v(cx2) v(cx3) v(cs1) v(cs2) v(cs3)
save @m.xbd.msky130_fd_pr__nfet_01v8[vdsat] @m.xb1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb2.msky130_fd_pr__nfet_01v8[vdsat] @m.xb3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcd.msky130_fd_pr__nfet_01v8[vdsat] @m.xc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xc3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcd.msky130_fd_pr__nfet_01v8[id] @m.xc3.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 5u
let vth = v(vdd)[0] / 2
let vhi = 0.9 * v(vdd)[0]
meas tran ta when v(xdut.ring)=vth rise=1 td=4u
meas tran tb when v(xdut.ring)=vth rise=11 td=4u
let mbd = v(cxd) - @m.xbd.msky130_fd_pr__nfet_01v8[vdsat]
let mb1 = v(cx1) - @m.xb1.msky130_fd_pr__nfet_01v8[vdsat]
let mb2 = v(cx2) - @m.xb2.msky130_fd_pr__nfet_01v8[vdsat]
let mb3 = v(cx3) - @m.xb3.msky130_fd_pr__nfet_01v8[vdsat]
let mcd = v(cin) - v(cxd) - @m.xcd.msky130_fd_pr__nfet_01v8[vdsat]
let mc1 = v(cs1) - v(cx1) - @m.xc1.msky130_fd_pr__nfet_01v8[vdsat]
let mc2 = v(cs2) - v(cx2) - @m.xc2.msky130_fd_pr__nfet_01v8[vdsat]
let mc3 = v(cs3) - v(cx3) - @m.xc3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran bd min mbd from=ta to=tb
meas tran b1 min mb1 from=ta to=tb
meas tran b2 min mb2 from=ta to=tb
meas tran b3 min mb3 from=ta to=tb
meas tran cd min mcd from=ta to=tb
meas tran c1 min mc1 from=ta to=tb
meas tran c2 min mc2 from=ta to=tb
meas tran c3 min mc3 from=ta to=tb
meas tran low min v(xdut.ring) from=ta to=tb
meas tran clamp min v(cs3) from=ta to=tb
meas tran ir avg @m.xcd.msky130_fd_pr__nfet_01v8[id] from=ta to=tb
meas tran casmax max v(ccas) from=ta to=tb
meas tran casmin min v(ccas) from=ta to=tb
meas tran keepmax max v(ckeep) from=ta to=tb
meas tran keepmin min v(ckeep) from=ta to=tb
meas tran vcas avg v(ccas) from=ta to=tb
meas tran vkeep avg v(ckeep) from=ta to=tb
meas tran x3 avg v(cx3) from=ta to=tb
meas tran dsb3 avg @m.xb3.msky130_fd_pr__nfet_01v8[vdsat] from=ta to=tb
meas tran dsc3 max @m.xc3.msky130_fd_pr__nfet_01v8[vdsat] from=ta to=tb
* stage 3's falls: RING falling from 0.9 vdd to vdd/2, within the periods
let inwin = (time ge ta) * (time le tb)
let fall = inwin * (v(xdut.ring) lt vhi) * (v(xdut.ring) gt vth) * (deriv(v(xdut.ring)) lt 0)
let tfall = integ(fall)
let qfall = integ(fall * @m.xc3.msky130_fd_pr__nfet_01v8[id])
let sfall = integ(fall * v(cs3))
let nl = length(tfall) - 1
let ifall = qfall[nl] / tfall[nl]
let s_fall = sfall[nl] / tfall[nl]
let ferr = (ifall / ir - 1) * 100
let ferr_abs = abs(ferr)
let bottom = min(bd, min(b1, min(b2, b3))) * 1000
let cascode = min(cd, min(c1, min(c2, c3))) * 1000
let margin = min(bottom, cascode)
let ripple = max(casmax - casmin, keepmax - keepmin) * 1000
let rcas = (casmax - casmin) * 1000
let rkeep = (keepmax - keepmin) * 1000
let f = 10 / (tb - ta) / 1e6
set fig = "bottom_mv = $&bottom"
set fig2 = "cascode_mv = $&cascode"
set fig3 = "margin_mv = $&margin"
set irs = $&ir
set lows = $&low
set fs = $&f
echo "fall_error_pct = $&ferr_abs"
echo "fall_error_signed_pct = $&ferr"
echo "s_fall_v = $&s_fall"
echo "ripple_mv = $&ripple"
echo "vcas_ripple_mv = $&rcas"
echo "vkeep_ripple_mv = $&rkeep"
echo "vcas_v = $&vcas"
echo "vkeep_v = $&vkeep"
echo "x3_v = $&x3"
echo "s3_clamp_v = $&clamp"
echo "vdsat_bottom_v = $&dsb3"
echo "vdsat_cascode_max_v = $&dsc3"
* takeover level: the pull-up's gate voltage at which it sources I_R, from a sweep in 20 mV steps
* and then one in 1 mV steps around its first crossing
dc vgpu 0 1.9 0.02
let ipu = abs(i(vdpu))
meas dc vc when ipu=$irs cross=1
let v1 = vc - 0.03
let v2 = vc + 0.03
dc vgpu $&v1 $&v2 0.001
let ipu = abs(i(vdpu))
meas dc von when ipu=$irs cross=1
let head = von - $lows
echo "$fig"
echo "$fig2"
echo "$fig3"
echo "f_mhz = $fs"
echo "ir_a = $irs"
echo "ring_low_v = $lows"
echo "takeover_v = $&von"
echo "floor_headroom_v = $&head"
.endc
.end
