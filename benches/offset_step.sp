phosc offset_step bench: the offset DAC's current into D at each of its 128 codes
* bias and offset_dac alone; D held at vdd - 0.64 V, the gain array's diode V_SG at the top of the
* span (stack bench at tt: vsg_diode_v 0.636 V). LSB as the end-point slope; the worst step error
* |I(k+1) - I(k) - LSB| / LSB over the 127 steps (R29), and the least step (I(k+1) - I(k)) / LSB,
* below zero where the DAC steps backwards (R42). Rows: offset_step (step_error_lsb, every corner),
* offset_step_mismatch (step_error_lsb over the 20 mismatch samples at tt). Figures: docs/notes/offset_dac.md
vdd vdd 0 {vdd}
ib vdd ibias 2u
xbias vdd 0 ibias nref bias
xoffset vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac
vd d 0 {vdd - 0.64}
vo6 o6 0 0
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
.control
set num_threads=1
op
let t = v(vdd)
set hi = $&t
* the currents in a list, code 0 first; plots change at each op, so values go by variables
set ilist = ( )
set k = 0
while $k < 128
  let r = $k
  foreach w 64 32 16 8 4 2 1
    let b = floor(r / $w)
    let r = r - $w * b
    let t = b * $hi
    set lvl = $&t
    if $w = 64
      alter vo6 dc = $lvl
    end
    if $w = 32
      alter vo5 dc = $lvl
    end
    if $w = 16
      alter vo4 dc = $lvl
    end
    if $w = 8
      alter vo3 dc = $lvl
    end
    if $w = 4
      alter vo2 dc = $lvl
    end
    if $w = 2
      alter vo1 dc = $lvl
    end
    if $w = 1
      alter vo0 dc = $lvl
    end
  end
  op
  let t = i(vd)
  set ilist = ( $ilist $&t )
  if $k = 0
    set i0 = $&t
  end
  set i127 = $&t
  let t = $k + 1
  set k = $&t
end
let lsb = ($i127 - $i0) / 127
set lsb_v = $&lsb
set worst = 0
set kw = 0
set least = 1e9
set kl = 0
set k = 0
set prev = $i0
foreach ik $ilist
  if $k > 0
    let e = abs($ik - $prev - $lsb_v) / $lsb_v
    let w = $worst
    if e > w
      set worst = $&e
      let t = $k - 1
      set kw = $&t
    end
    let st = ($ik - $prev) / $lsb_v
    let l = $least
    if st < l
      set least = $&st
      let t = $k - 1
      set kl = $&t
    end
  end
  set prev = $ik
  let t = $k + 1
  set k = $&t
end
let t = $lsb_v * 1e9
set lsb_na = $&t
let t = $i0 * 1e6
set i0_ua = $&t
let t = $i127 * 1e6
set i127_ua = $&t
echo "lsb_na = $lsb_na"
echo "i0_ua = $i0_ua"
echo "i127_ua = $i127_ua"
echo "worst_step_from = $kw"
echo "step_error_lsb = $worst"
echo "least_step_from = $kl"
echo "least_step_lsb = $least"
.endc
.end
