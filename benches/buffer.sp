phosc buffer bench: edge counts, parked level, crowbar and self-bias settling (R4, R8)
* IN is a ring-like wave from vlow (the macro's ring low level) to vdd at 0.2 to 60 MHz and four
* stopped cases; OUT carries 20 fF (route and clock buffer). Figures are described in
* docs/notes/buffer.md.
.include spice/buffer.spice
xdut vdd 0 in out buffer
cout out 0 20f
vdd vdd 0 pwl(0 0 5n {vdd})
* ring-like wave on node p; IN follows p until tstop_in, then holds hold_v
vp p 0 pulse({vlow} {vdd} 0.5u {0.04*per} {0.35*per} {0.385*per} {per})
bin ins 0 v = time < {tstop_in} ? v(p) : {hold_v}
vis ins in 0
.param per=1u tstop_in=1 hold_v=0.5
* the ring's low level in the macro: 0.39 to 0.46 V at the top of the span, 0.47 to 0.53 V at the
* low end (buffer_swing bench, four corners)
.param vlow=0.5
.csparam vlow={vlow}
.options reltol=1e-4

.control
set num_threads=1
save in out vdd vdd#branch vis#branch xdut.x xdut.vm xdut.xinverters.y
set vlows = "$&vlow"

* one toggling run per frequency
foreach k 1 2 3 4 5
  if $k = 1
    set fc = "0p2mhz"
    set per = 5e-6
    set tend = 50.5e-6
  end
  if $k = 2
    set fc = "1mhz"
    set per = 1e-6
    set tend = 20.5e-6
  end
  if $k = 3
    set fc = "5mhz"
    set per = 200e-9
    set tend = 10.5e-6
  end
  if $k = 4
    set fc = "20mhz"
    set per = 50e-9
    set tend = 6.5e-6
  end
  if $k = 5
    set fc = "60mhz"
    set per = 16.6667e-9
    set tend = 5.5e-6
  end
  alterparam per = $per
  alterparam tstop_in = 1
  reset
  let tstep = $per/400
  tran $&tstep $tend
  let vdd1 = vecmax(v(vdd))
  let n = length(time)
  let tw = time[1,n-1]
* edges from 1 us (0.5 us after IN starts) to the end, and apart in the first 0.5 us, while x's
* DC still moves from its parked level (in_n at a rail) to its level in oscillation
  let w = tw ge 1e-6
  let w0 = (tw ge 0.5e-6) * (tw lt 1e-6)
  let di = v(in) gt (vlow + vdd1)/2
  let do = v(out) gt vdd1/2
  let ri = (di[1,n-1] - di[0,n-2]) gt 0.5
  let ro = (do[1,n-1] - do[0,n-2]) gt 0.5
  let ei = mean(ri*w)*(n-1)
  let eo = mean(ro*w)*(n-1)
  let ei0 = mean(ri*w0)*(n-1)
  let eo0 = mean(ro*w0)*(n-1)
  echo "in_edges_$fc = $&ei"
  echo "out_edges_$fc = $&eo"
  echo "in_edges_start_$fc = $&ei0"
  echo "out_edges_start_$fc = $&eo0"
  meas tran iavg avg i(vdd) from=0.5u to=$tend
  let iua = -iavg*1e6
  echo "i_avg_{$fc}_ua = $&iua"
  let vmi = (vlow + vdd1)/2
  let vmo = vdd1/2
  let tlast = $tend - 1.5*$per
  meas tran tin when v(in)=$&vmi rise=1 td=$&tlast
  meas tran tout when v(out)=$&vmo rise=1 td=$&tlast
  let td = (tout - tin)*1e9
  echo "t_d_{$fc}_ns = $&td"
  if $k = 2
*   load on the ring node at 1 MHz: charge into IN over its rising edge (the first 10 % of the
*   10th period) over the swing, and the mean current into IN while IN is high and flat
    let tr0 = 0.5e-6 + 9*$per
    let tr1 = tr0 + 0.1*$per
    let th0 = tr0 + 0.15*$per
    let th1 = tr0 + 0.40*$per
    meas tran qin integ i(vis) from=$&tr0 to=$&tr1
    let cin = qin/(vdd1 - vlow)*1e15
    echo "c_in_ff = $&cin"
    meas tran ihold avg i(vis) from=$&th0 to=$&th1
    let ihp = ihold*1e12
    echo "i_in_high_pa = $&ihp"
  end
end

* stopped ring: held high, held low from power-up. hold_v is set to the supply as a number:
* `alterparam hold_v = {vdd}` left vdd undefined after the reset under the sign-off.
let vsup = vecmax(v(vdd))
set vhigh = "$&vsup"
foreach k 1 2
  if $k = 1
    set cs = "held_high"
    alterparam hold_v = $vhigh
  else
    set cs = "held_low"
    alterparam hold_v = $vlows
  end
  alterparam tstop_in = 0
  reset
  tran 2n 20u
  let vdd1 = vecmax(v(vdd))
  let n = length(time)
  let tw = time[1,n-1]
  let w = tw ge 0.5e-6
  let di = v(in) gt (vlow + vdd1)/2
  let do = v(out) gt vdd1/2
  let ei = mean(((di[1,n-1] - di[0,n-2]) gt 0.5)*w)*(n-1)
  let eo = mean(((do[1,n-1] - do[0,n-2]) gt 0.5)*w)*(n-1)
  echo "in_edges_$cs = $&ei"
  echo "out_edges_$cs = $&eo"
  let vo = v(out)[n-1]*1e3
  echo "v_out_{$cs}_mv = $&vo"
  meas tran ipk avg i(vdd) from=18u to=20u
  let ipu = -ipk*1e6
  if $k = 1
    echo "i_parked_high_ua = $&ipu"
  else
    echo "i_parked_low_ua = $&ipu"
    let vx = v(xdut.x)[n-1]
    let vy = v(xdut.xinverters.y)[n-1]
    let vv = v(xdut.vm)[n-1]
    echo "v_x_parked = $&vx"
    echo "v_y_parked = $&vy"
    echo "v_vm_parked = $&vv"
    let dxy = abs(v(xdut.vm) - v(xdut.x))
    meas tran tset when dxy=0.01 fall=last
    let tsu = tset*1e6
    echo "t_settle_powerup_us = $&tsu"
  end
end

* stopped ring: 5 cycles at 5 MHz, then IN stays high (0.2 of a period after the 6th rise)
* or low (0.9 of a period after it)
foreach k 1 2
  alterparam per = 200e-9
  if $k = 1
    set cs = "stop_high"
    alterparam tstop_in = 1.54e-6
    alterparam hold_v = $vhigh
    set tst = 1.54e-6
  else
    set cs = "stop_low"
    alterparam tstop_in = 1.68e-6
    alterparam hold_v = $vlows
    set tst = 1.68e-6
  end
  reset
  tran 0.5n 25u
  let vdd1 = vecmax(v(vdd))
  let n = length(time)
  let tw = time[1,n-1]
  let w = tw ge 0.5e-6
  let di = v(in) gt (vlow + vdd1)/2
  let do = v(out) gt vdd1/2
  let ei = mean(((di[1,n-1] - di[0,n-2]) gt 0.5)*w)*(n-1)
  let eo = mean(((do[1,n-1] - do[0,n-2]) gt 0.5)*w)*(n-1)
  echo "in_edges_$cs = $&ei"
  echo "out_edges_$cs = $&eo"
  let vo = v(out)[n-1]*1e3
  echo "v_out_{$cs}_mv = $&vo"
  if $k = 1
    let vmo = vdd1/2
    meas tran tpark when v(out)=$&vmo fall=1 td=$tst
    let tpk = (tpark - $tst)*1e6
    echo "t_park_stop_us = $&tpk"
    let vxf = v(xdut.x)[n-1]
    let dx = abs(v(xdut.x) - vxf)
    meas tran tsx when dx=0.01 fall=last
    let tss = (tsx - $tst)*1e6
    echo "t_settle_stop_us = $&tss"
    let va = vxf - 0.3
    let vb = vxf - 0.1
    meas tran ta when v(xdut.x)=$&va rise=1 td=$tst
    meas tran tb when v(xdut.x)=$&vb rise=1 td=$tst
    meas tran ya find v(xdut.vm) at=$&ta
    meas tran yb find v(xdut.vm) at=$&tb
    let tau = (tb - ta)/ln((ya - va)/(yb - vb))*1e6
    echo "tau_rf_c0_us = $&tau"
  end
end
.endc
.end
