phosc buffer_swing bench: the buffer's node levels on the running macro (R22, R34)
* rows buffer_headroom_high (over_vdd_v: the highest buffer node less VDD), buffer_headroom_low
* (under_vss_v: the lowest buffer node) and buffer_straddle (straddle_v: the lesser of x_max - V_M
* and V_M - x_min, V_M the trip of inverter 1), each the worst of three points stepped in one run:
*   pt1 low end of the span (V_G7 - 205 mV), reset codes (offset 64, gain 42), 0 to 9 us
*   pt2 top of the span (V_G7 + 205 mV), reset codes, 9 to 14 us
*   pt3 top of the span, offset 0, gain 63, 14 to 19 us
* Each point is read over its last 2 us; the first settles 7 us from the start (x's DC follows the
* ring's duty with R_F*C, 2 to 3 us), the others 3 us. V_M: a second buffer_inverters with its
* input held at its own y by an ideal unity buffer (bench only).
.option trtol=1
* klu: the sparse solver, the same figures in less time (not for .noise)
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
vel vel 0 PWL(0 {vg7-0.205} 9u {vg7-0.205} 9.01u {vg7+0.205})
rel vel vsg 1meg
* offset 64 then 0; gain 42 (101010) then 63
vo6 o6 0 PWL(0 {vdd} 14u {vdd} 14.01u 0)
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 0
vo0 o0 0 0
vg5 g5 0 {vdd}
vg4 g4 0 PWL(0 0 14u 0 14.01u {vdd})
vg3 g3 0 {vdd}
vg2 g2 0 PWL(0 0 14u 0 14.01u {vdd})
vg1 g1 0 {vdd}
vg0 g0 0 PWL(0 0 14u 0 14.01u {vdd})
* start-up kick: RING held at 2/3 of vdd for the operating point (see the transfer bench)
.ic v(xdut.ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout phosc_analog
* route to the digital block and its clock buffer (estimate)
cfout fout 0 20f
* V_M: inverter 1's trip, from a copy of the cell with x = y
vdm vdm 0 {vdd}
xvm vdm 0 xm vmm vmm om buffer_inverters
evm xm 0 xvm.y 0 1
.control
set num_threads=1
save v(xdut.ring) v(fout) v(vdd) v(xm) v(xdut.xbuf.x) v(xdut.xbuf.vm) v(xdut.xbuf.xcoupling.in_n)
+ v(xdut.xbuf.xinverters.y) v(xdut.xbuf.xinverters.z)
tran 1n 19u
let vsup = v(vdd)[0]
let vth = vsup / 2
let n = length(time)
let v_m = v(xm)[n-1]
echo "v_m = $&v_m"
let ends = vector(3)
let ends[0] = 9u
let ends[1] = 14u
let ends[2] = 19u
let over_vdd_v = -10
let under_vss_v = 10
let straddle_v = 10
foreach k 0 1 2
  let t1 = ends[$k]
  let t0 = t1 - 2u
  let hi = -10
  let lo = 10
  foreach nd xdut.xbuf.xcoupling.in_n xdut.xbuf.x xdut.xbuf.vm xdut.xbuf.xinverters.y xdut.xbuf.xinverters.z fout
    meas tran mx max v($nd) from=$&t0 to=$&t1
    meas tran mn min v($nd) from=$&t0 to=$&t1
    if mx > hi
      let hi = mx
    end
    if mn < lo
      let lo = mn
    end
  end
  meas tran xmx max v(xdut.xbuf.x) from=$&t0 to=$&t1
  meas tran xmn min v(xdut.xbuf.x) from=$&t0 to=$&t1
  meas tran rmn min v(xdut.ring) from=$&t0 to=$&t1
  meas tran ta when v(xdut.ring)=vth rise=1 td=$&t0
  meas tran tf when v(xdut.ring)=vth fall=1 td=$&ta
  meas tran tb when v(xdut.ring)=vth rise=2 td=$&t0
  let ov = hi - vsup
  let st = xmx - v_m
  if v_m - xmn < st
    let st = v_m - xmn
  end
  let f = 1 / (tb - ta) / 1e6
  let duty = (tf - ta) / (tb - ta)
  let p = $k + 1
  echo "over_vdd_v_pt$&p = $&ov"
  echo "under_vss_v_pt$&p = $&lo"
  echo "straddle_v_pt$&p = $&st"
  echo "x_max_pt$&p = $&xmx"
  echo "x_min_pt$&p = $&xmn"
  echo "ring_low_v_pt$&p = $&rmn"
  echo "ring_duty_pt$&p = $&duty"
  echo "f_mhz_pt$&p = $&f"
  if ov > over_vdd_v
    let over_vdd_v = ov
  end
  if lo < under_vss_v
    let under_vss_v = lo
  end
  if st < straddle_v
    let straddle_v = st
  end
end
echo "over_vdd_v = $&over_vdd_v"
echo "under_vss_v = $&under_vss_v"
echo "straddle_v = $&straddle_v"
.endc
.end
