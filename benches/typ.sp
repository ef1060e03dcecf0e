phosc typ: the whole macro at typical, pH 4 to 10 as gate steps, 20 us gates
* `make typ` runs this deck at tt (benches/run_deck.py). The whole analog macro (phosc_analog) with
* phosc_counter (d_cosim on Icarus, $ROOT/build/rtl/phosc_counter.vvp from `make rtl`), at the codes
* the trim bench gives at tt, 27 C, 1.8 V: offset 66, gain 27
* (`signoff sim signoff/phosc.toml trim --corner tt`), so a 20 us gate should read about 100 counts
* at pH 4 and 300 at pH 10 (5 and 15 MHz).
* The electrode steps pH 4, 5, ..., 10 every 24 us: V_SG = V_G7 + S_N(T) * (pH - 7), V_G7 = 1.1 V,
* through R_EL = 1 Mohm; each gate opens 3 us after its step and lasts 20 us.
* Prints for each pH: ph, f_mhz (from RING over the gate), count (COUNT read 5 ns after DONE rises).
.include spice/phosc_analog.spice
.param vg7=1.1
vdd vdd 0 {vdd}
ib vdd ibias 2u
vph ph 0 PWL(0 4 24.0u 4 24.01u 5 48.0u 5 48.01u 6 72.0u 6 72.01u 7 96.0u 7 96.01u 8 120.0u 8 120.01u 9
+ 144.0u 9 144.01u 10)
bel vel 0 v = {vg7} + 1.98416e-4 * (temper + 273.15) * (v(ph) - 7)
rel vel vsg 1meg
vgate gate 0 PWL(0 0 3.0u 0 3.0001u {vdd} 23.0u {vdd} 23.0001u 0
+ 27.0u 0 27.0001u {vdd} 47.0u {vdd} 47.0001u 0 51.0u 0 51.0001u {vdd} 71.0u {vdd} 71.0001u 0
+ 75.0u 0 75.0001u {vdd} 95.0u {vdd} 95.0001u 0
+ 99.0u 0 99.0001u {vdd} 119.0u {vdd} 119.0001u 0
+ 123.0u 0 123.0001u {vdd} 143.0u {vdd} 143.0001u 0
+ 147.0u 0 147.0001u {vdd} 167.0u {vdd} 167.0001u 0)
vrst rst_n 0 PWL(0 0 1u 0 1.0001u {vdd})
* offset 66 = 1000010, gain 27 = 011011
vo6 o6 0 {vdd}
vo5 o5 0 0
vo4 o4 0 0
vo3 o3 0 0
vo2 o2 0 0
vo1 o1 0 {vdd}
vo0 o0 0 0
vg5 g5 0 0
vg4 g4 0 {vdd}
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
* start-up kick: RING held at 2/3 of vdd for the operating point (see the transfer bench)
.ic v(ring)={2*vdd/3}
xdut vdd 0 vsg ibias o6 o5 o4 o3 o2 o1 o0 g5 g4 g3 g2 g1 g0 fout ring phosc_analog
.include benches/counter_bridges.sp
.control
set num_threads=1
save v(ring) v(cnt) v(done) v(vdd)
tran 1n 168u
let vth = v(vdd)[0] / 2
let n = length(time)
let tt = time[1,n-1]
let rr = v(ring) gt vth
let er = (rr[1,n-1] - rr[0,n-2]) gt 0.5
foreach w 4 5 6 7 8 9 10
  let t0 = ($w - 4) * 24u + 3u
  let t1 = t0 + 20u
  let m = (tt gt t0) * (tt lt t1)
  let nr = mean(er * m) * length(m)
  let tsel = tt * er * m
  let f = (nr - 1) / (maximum(tsel) - minimum(tsel + (1 - er * m) * 1)) / 1e6
  meas tran tdr when v(done)=0.5 rise=1 td=$&t1 > /dev/null
  let tc = tdr + 5n
  meas tran cv find v(cnt) at=$&tc > /dev/null
  let cvi = nint(cv)
  echo "ph = $w f_mhz = $&f count = $&cvi"
end
.endc
.end
