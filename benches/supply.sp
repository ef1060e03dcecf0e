phosc supply bench: supply current at full scale
* row supply_current: VDD pin plus IBIAS, averaged over 20 RING periods at the top of the span.
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
vbias vb 0 {vdd}
ib vb ibias 2u
vel vel 0 {vg7+0.205}
rel vel vsg 1meg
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
save v(xdut.ring) v(vdd) i(vdd) i(vbias)
tran 1n 6.5u
let vth = v(vdd)[0] / 2
meas tran ta when v(xdut.ring)=vth rise=1 td=4u
meas tran tb when v(xdut.ring)=vth rise=21 td=4u
meas tran ipin avg i(vdd) from=ta to=tb
meas tran ibs avg i(vbias) from=ta to=tb
let idd = -(ipin + ibs) * 1e6
let ipn = -ipin * 1e6
let f = 20 / (tb - ta) / 1e6
echo "idd_ua = $&idd"
echo "idd_pin_ua = $&ipn"
echo "f_mhz = $&f"
.endc
.end
