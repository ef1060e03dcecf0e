phosc macro bench: FOUT frequency of the drawn macro at the two ends of the span, reset codes
* row macro_span (signoff/phosc_analog.toml): FOUT over 20 periods at V_G7 - 205 mV and
* V_G7 + 205 mV; RING and FOUT rising edges are counted over the low-end window (R4).
.option trtol=1
.option klu
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
* electrode: low end for 11 us (20 periods from 1.5 us down to 2.2 MHz), then the top of the span
* for 5 us, 10 ns ramp
vel vel 0 PWL(0 {vg7-0.205} 11u {vg7-0.205} 11.01u {vg7+0.205} 16u {vg7+0.205})
rel vel vsg 1meg
* reset codes: offset 64 = 1000000, gain 42 = 101010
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
save v(xdut.ring) v(fout) v(vdd)
tran 1n 16u
let vth = v(vdd)[0] / 2
let ok = 1

* low end: window from 1.5 us, 20 FOUT periods
meas tran ta when v(fout)=vth rise=1 td=1.5u
meas tran tb when v(fout)=vth rise=21 td=1.5u
if tb > 11u
  let ok = 0
end
let f_low = 20 / (tb - ta) / 1e6

* top of the span: window from 12.5 us
meas tran tc when v(fout)=vth rise=1 td=12.5u
meas tran td when v(fout)=vth rise=21 td=12.5u
if td > 16u
  let ok = 0
end
let f_top = 20 / (td - tc) / 1e6

* RING and FOUT rising edges, between the first RING falls after 1.5 us and after 10.8 us, so that
* an edge and its FOUT edge (a few ns later) fall on the same side of the window's ends
let n = length(time)
let tt = time[1,n-1]
let rr = v(xdut.ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
let ef = (rr[0,n-2] - rr[1,n-1]) gt 0.5
let fo = v(fout) gt vth
let eo = (fo[1,n-1] - fo[0,n-2]) gt 0.5
let wa = minimum(tt * ef * (tt gt 1.5u) + (1 - ef * (tt gt 1.5u)) * 1)
let wb = minimum(tt * ef * (tt gt 10.8u) + (1 - ef * (tt gt 10.8u)) * 1)
let mm = (tt gt wa) * (tt le wb)
let edges_ring = mean(er * mm) * length(mm)
let edges_fout = mean(eo * mm) * length(mm)
let mis = abs(edges_ring - edges_fout)
let span = f_top - f_low
if ok > 0
  echo "f_zero_mhz = $&f_low"
  echo "f_top_mhz = $&f_top"
  echo "f_span_mhz = $&span"
  echo "ring_edges = $&edges_ring"
  echo "fout_edges = $&edges_fout"
  echo "edge_mismatch = $&mis"
else
  echo "Error: a window's 21st FOUT edge fell past its point's end; the run is void"
end
.endc
.end
