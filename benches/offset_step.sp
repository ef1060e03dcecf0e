phosc offset step bench: the offset DAC's worst step against its mean step
* row offset_step (R29): bias and offset_dac, D held at 0.64 V under vdd (the pfet diode's V_SG
* at the top of the span, stack bench). The output current at codes 0 and 127 gives the mean
* step (LSB); each bit's major transition, 2^k - 1 to 2^k, gives a step. Prints the worst
* |step / LSB - 1| as step_error_lsb.
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
xb vdd 0 ibias nref vcas bias
xo vdd 0 nref d o6 o5 o4 o3 o2 o1 o0 offset_dac
vd d 0 {vdd-0.64}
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
let hi = v(vdd)
set hs = $&hi
* results are kept in variables: vectors made by let vanish with the plot at each op
set k = 0
* codes 0 1 2 3 4 7 8 15 16 31 32 63 64 127, bits o6..o0
foreach code 0000000 0000001 0000010 0000011 0000100 0000111 0001000 0001111 0010000 0011111 0100000 0111111 1000000 1111111
  let b = 0
  foreach pin o6 o5 o4 o3 o2 o1 o0
    set bit = "0"
    if b = 0
      strslice bit $code 0 1
    end
    if b = 1
      strslice bit $code 1 1
    end
    if b = 2
      strslice bit $code 2 1
    end
    if b = 3
      strslice bit $code 3 1
    end
    if b = 4
      strslice bit $code 4 1
    end
    if b = 5
      strslice bit $code 5 1
    end
    if b = 6
      strslice bit $code 6 1
    end
    if $bit = 1
      alter v$pin dc = $hs
    else
      alter v$pin dc = 0
    end
    let b = b + 1
  end
  op
  let cur = i(vd)
  set i$k = $&cur
  let kn = $k + 1
  set k = $&kn
end
let lsb = ($i13 - $i0) / 127
* major transitions 0-1, 1-2, 3-4, 7-8, 15-16, 31-32, 63-64
let e = vector(7)
let e[0] = ($i1 - $i0) / lsb - 1
let e[1] = ($i2 - $i1) / lsb - 1
let e[2] = ($i4 - $i3) / lsb - 1
let e[3] = ($i6 - $i5) / lsb - 1
let e[4] = ($i8 - $i7) / lsb - 1
let e[5] = ($i10 - $i9) / lsb - 1
let e[6] = ($i12 - $i11) / lsb - 1
let worst = 0
foreach j 0 1 2 3 4 5 6
  if abs(e[$j]) > abs(worst)
    let worst = e[$j]
  end
end
let lsb_na = lsb * 1e9
let ew = abs(worst)
echo "lsb_na = $&lsb_na"
echo "step_error_signed_lsb = $&worst"
echo "step_error_lsb = $&ew"
.endc
.end
