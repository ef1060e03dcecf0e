phosc noise bench: input-referred noise of the sensing branch and mirrors, 1 Hz to 500 Hz
* .noise of S1's current referred to the electrode, the ring replaced by S1..S3 held; row noise (tt).
* S is held where the running macro holds S3 during its stage's falls, when the mirror sets the
* timing (correction to R23): VDD less a drop per corner, each the supply less s_fall_v from
* `signoff sim signoff/phosc.toml stack_margin --corner C`
* on the drawn macro at 73e0669 and again at 081d953: s_fall_v 0.858 V at tt, 0.733 ss_cold, 0.762 ss_hot, 0.979 ff_hot;
* the row runs at tt.
.param vg7=1.1
.param drop_tt=0.942 drop_ss_cold=0.977 drop_ss_hot=0.948 drop_ff_hot=0.911
vdd vdd 0 {vdd}
ib vdd ibias 2u
vel vel 0 dc {vg7+0.205} ac 1
rel vel vsg 1meg
xb vdd 0 ibias nref bias
xs vsg d 0 sense
xo vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac
xg vdd 0 d in g5 g4 g3 g2 g1 g0 gain_dac
xm vdd 0 in s1 s2 s3 vcas vkeep starve_mirror
* the corner from the supply and the temperature (ff_hot 1.89 V, tt 1.8 V, ss 1.71 V at 0 or 70 C);
* a behavioural source makes no noise
bfall sfall 0 v = {vdd - (vdd > 1.85 ? drop_ff_hot : (vdd > 1.755 ? drop_tt : (temper < 35 ? drop_ss_cold : drop_ss_hot)))}
vs1 s1 sfall 0
vs2 s2 sfall 0
vs3 s3 sfall 0
* the output: S1's current as a voltage (1 V per A, noiseless)
hout nout 0 vs1 1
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
.control
set num_threads=1
op
let t = v(sfall)
echo "s_hold_v = $&t"
* a linear sweep ends at 500 Hz exactly (dec 20 stopped at 446.7 Hz, short of the band)
noise v(nout) vel lin 500 1 500 1
setplot noise2
let vn = inoise_total * 1e6
echo "vn_uv = $&vn"
setplot noise1
let d = inoise_spectrum
let d1 = d[0] * 1e6
let d100 = d[99] * 1e9
echo "vn_1hz_uv_rthz = $&d1"
echo "vn_100hz_nv_rthz = $&d100"
.endc
.end
