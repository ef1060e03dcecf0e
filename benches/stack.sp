phosc stack bench: DC of bias, sense, offset_dac, gain_dac and starve_mirror
* DC of the front end without the ring (R3, R9, R11); figures: docs/notes/benches.md.
* S1..S3 are held where the running macro holds S3 during its stage's falls, when the mirror sets
* the timing (correction to R23): VDD less a drop per corner, each the supply less s_fall_v from
* `signoff sim signoff/phosc.toml stack_margin --corner C`
* on the drawn macro at 73e0669 and again at 081d953: s_fall_v 0.858 V at tt, 0.733 ss_cold, 0.762 ss_hot, 0.979 ff_hot.
.param vg7=1.1
.param drop_tt=0.942 drop_ss_cold=0.977 drop_ss_hot=0.948 drop_ff_hot=0.911
vdd vdd 0 {vdd}
ib vdd ibias 2u
vg vsg 0 {vg7}
xb vdd 0 ibias nref bias
xs vsg ds 0 sense
vsense d ds 0
xo vdd 0 nref do o6 o5 o4 o3 o2 o1 o0 offset_dac
voff do d 0
xg vdd 0 d in g5 g4 g3 g2 g1 g0 gain_dac
xm vdd 0 in s1 s2 s3 vcas vkeep starve_mirror
* the corner from the supply and the temperature (ff_hot 1.89 V, tt 1.8 V, ss 1.71 V at 0 or 70 C)
bfall sfall 0 v = {vdd - (vdd > 1.85 ? drop_ff_hot : (vdd > 1.755 ? drop_tt : (temper < 35 ? drop_ss_cold : drop_ss_hot)))}
vs1 s1 sfall 0
vs2 s2 sfall 0
vs3 s3 sfall 0
* knee copy of sense: same V_SG, drain forced
xk vsg dk 0 sense
vdk dk 0 1.0
* copy of offset_dac's MN_R on the NREF line
xnref dn nref 0 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
vdn dn 0 0.9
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
let t = v(vdd)
set hi = $&t
let t = -i(vdn) * 1e6
set nref_ua = $&t
let t = v(vcas)
set vcas_v = $&t
let t = v(vkeep)
set vkeep_v = $&t
let t = v(sfall)
set s_hold_v = $&t
alter vg dc = 0.895
op
let t = i(vsense) * 1e6
set is_lo_ua = $&t
alter vg dc = 1.305
op
let t = i(vsense) * 1e6
set is_hi_ua = $&t
let t = v(xs.s)
set vs_hi_v = $&t
* low end, offset 127, gain 42
alter vg dc = 0.895
alter vo5 dc = $hi
alter vo4 dc = $hi
alter vo3 dc = $hi
alter vo2 dc = $hi
alter vo1 dc = $hi
alter vo0 dc = $hi
op
let t = (i(vsense) - i(voff)) * 1e6
set im_lo_min_ua = $&t
* top, offset 0, gain 63
alter vo6 dc = 0
alter vo5 dc = 0
alter vo4 dc = 0
alter vo3 dc = 0
alter vo2 dc = 0
alter vo1 dc = 0
alter vo0 dc = 0
alter vg4 dc = $hi
alter vg2 dc = $hi
alter vg0 dc = $hi
alter vg dc = 1.305
op
let t = -i(vs1) * 1e6
set ir_hi_max_ua = $&t
let t = v(vdd) - v(d)
set vsg_diode_v = $&t
let t = v(d)
set vd_hi = $&t
let t = v(xm.x1) * 1000
set vx_hi_mv = $&t
let t = i(voff) * 1e6
set ip_ua = $&t
alter vo0 dc = $hi
op
let t = (i(voff) * 1e6 - $ip_ua) * 1000
set iu_na = $&t
alter vo0 dc = 0
* knee of the sense copy at the same V_SG: sweep its drain; the knee is the lowest drain
* voltage from which the current stays within 1 % of its value at the end of the sweep
dc vdk 0.05 1.5 0.005
let idk = -i(vdk)
let vk = v(dk)
let isat = idk[length(idk) - 1]
let vknee = vk[length(vk) - 1]
let k = length(idk) - 1
let going = 1
while k >= 0
  if going > 0
    if idk[k] >= 0.99 * isat
      let vknee = vk[k]
    else
      let going = 0
    end
  end
  let k = k - 1
end
let t = ($vd_hi - vknee) * 1000
set vds_spare_mv = $&t
echo "is_lo_ua = $is_lo_ua"
echo "is_hi_ua = $is_hi_ua"
echo "im_lo_min_ua = $im_lo_min_ua"
echo "ir_hi_max_ua = $ir_hi_max_ua"
echo "vsg_diode_v = $vsg_diode_v"
echo "vs_hi_v = $vs_hi_v"
echo "vds_spare_mv = $vds_spare_mv"
echo "ip_ua = $ip_ua"
echo "iu_na = $iu_na"
echo "nref_ua = $nref_ua"
echo "vcas_v = $vcas_v"
echo "vkeep_v = $vkeep_v"
echo "s_hold_v = $s_hold_v"
echo "vx_hi_mv = $vx_hi_mv"
.endc
.end
