bridge: phosc_counter by d_cosim on Icarus, read through XSPICE bridges
* the counter through the d_cosim bridges at 1 to 47 MHz, six GATE phases (R7); row bridge_double_counts.
* what it prints: docs/notes/benches.md

* Bridges: in_low = in_high, so no unknown band (an unknown FOUT would give
* Icarus two posedges per edge: 0->x and x->1); delays set to 10 ps (XSPICE's
* default is 1 ns).
.model a2d adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model d2a dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model counter d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/phosc_counter.vvp"]
* With the .vvp missing, d_cosim spins at full CPU and never returns: a
* missing stamp stops ngspice at once instead.
.include $ROOT/build/rtl/phosc_counter_built.sp

* FOUT: one pulse train a segment, stacked in series; each runs from its
* segment's start (180 us apart) for 179 us, past the third edge after the
* last window's close, and is 0 V otherwise. 100 ps edges.
vf1 fout f5 PULSE(0 1.8 0     100p 100p {0.5/1e6-100p}  {1/1e6}  179)
vf5 f5 f20  PULSE(0 1.8 180u  100p 100p {0.5/5e6-100p}  {1/5e6}  895)
vf20 f20 f47 PULSE(0 1.8 360u 100p 100p {0.5/20e6-100p} {1/20e6} 3580)
vf47 f47 fh PULSE(0 1.8 540u  100p 100p {0.5/47e6-100p} {1/47e6} 8413)
* Held high from 750 us to 790 us (one rising edge, with GATE low).
vfh fh 0 PWL(0 0 750u 0 750.0001u 1.8 790u 1.8 790.0001u 0)

* GATE: six windows a segment, the first 5 us + P/12 after the segment's
* start, then every 30 us + P/6, so the phase steps by P/6; 20 us high
* between the bridge's switching points (PW + fall time).
vg1 gate g5 PULSE(0 1.8 {5u+1/1e6/12}        100p 100p {20u-100p} {30u+1/1e6/6}  6)
vg5 g5 g20  PULSE(0 1.8 {180u+5u+1/5e6/12}   100p 100p {20u-100p} {30u+1/5e6/6}  6)
vg20 g20 g47 PULSE(0 1.8 {360u+5u+1/20e6/12} 100p 100p {20u-100p} {30u+1/20e6/6} 6)
vg47 g47 gh PULSE(0 1.8 {540u+5u+1/47e6/12}  100p 100p {20u-100p} {30u+1/47e6/6} 6)
* FOUT held low (725 us) and held high (755 us).
vgh gh 0 PULSE(0 1.8 725u 100p 100p {20u-100p} 30u 2)

* Reset released at 2 us, GATE low.
vrst rst_n 0 PWL(0 0 2u 0 2.0001u 1.8)

* One input vector and one output vector, in the module's port order
* (count MSB first, as ivlng maps a bus).
ain [fout gate rst_n] [fout_d gate_d rst_n_d] a2d
adut [fout_d gate_d rst_n_d]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d ovf_d] counter
aout [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done_d ovf_d]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done ovf] d2a
* COUNT as one voltage, 1 V a count.
bcnt cnt 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+ + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10)
+ + 2048*v(c11) + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15)

.control
set num_threads=1
save done cnt ovf
tran 1n 800u 0 10n

* Window n: rise time on the bridge's side (top of the 100 ps edge) and f.
compose freqs values 1e6 5e6 20e6 47e6
let nwin = 26
let trise = vector(26) * 0
let fwin = vector(26) * 0
let k = 0
while k < 4
  let p = 1 / freqs[k]
  let j = 0
  while j < 6
    let n = 6 * k + j
    let trise[n] = 180e-6 * k + 5e-6 + p / 12 + j * (30e-6 + p / 6) + 100e-12
    let fwin[n] = freqs[k]
    let j = j + 1
  end
  let k = k + 1
end
let trise[24] = 725e-6 + 100e-12
let trise[25] = 755e-6 + 100e-12

let double_counts = 0
let missed_counts = 0
let err_max_counts = 0
let done_errors = 0
let ovf_errors = 0
let n = 0
while n < nwin
  let tr = trise[n]
  let tf = tr + 20e-6
  let f = fwin[n]
* f*T rounded to 1e-6 counts: in floating point 1e6 * 20e-6 is not exactly
* 20, and floor or ceil of it would then be off by one.
  let ft = floor(f * 20e-6 * 1e6 + 0.5) / 1e6
* DONE: falls within 5 ns of GATE's rise; rises after GATE's fall, within
* three FOUT periods (FOUT running) or 3 ns (held). The analog read-back of
* DONE lags the digital edge by up to about 1 ns (linear interpolation
* between time points); \$& passes times with 6 digits (1 ns at 800 us).
  let tlate = 3e-9
  if f > 0
    let tlate = 3 / f + 3e-9
  end
  let t_a = tr - 50e-9
  let t_b = tr + 1e-9
* A failed meas keeps the old value: reset each to a value that fails.
  let tdf = -1
  let tdr = -1
  let cv = -1
  let ov = -1
  meas tran tdf when v(done)=0.5 fall=1 td=$&t_a > /dev/null
  meas tran tdr when v(done)=0.5 rise=1 td=$&t_b > /dev/null
  let t_c = tdr + 5e-9
  if tdr > 0
    meas tran cv find v(cnt) at=$&t_c > /dev/null
    meas tran ov find v(ovf) at=$&t_c > /dev/null
  end
  if abs(tdf - tr) > 5e-9
    let done_errors = done_errors + 1
  end
  if (tdr < tf) | (tdr > tf + tlate)
    let done_errors = done_errors + 1
  end
  if ov > 0.5
    let ovf_errors = ovf_errors + 1
  end
  if ov < -0.5
    let ovf_errors = ovf_errors + 1
  end
  if cv > ceil(ft) + 0.5
    let double_counts = double_counts + 1
  end
  if cv < floor(ft) - 0.5
    let missed_counts = missed_counts + 1
  end
  let err = abs(cv - ft)
  if err > err_max_counts
    let err_max_counts = err
  end
  let f_mhz = f / 1e6
  let ph = 0
  if f > 0
    let ph = (n - 6 * floor(n / 6)) * 2 + 1
  end
  let cvi = nint(cv)
  let tdr_us = tdr * 1e6
  let fall_ns = (tdf - tr) * 1e9
  let rise_ns = (tdr - tf) * 1e9
  echo "case $&n f_mhz $&f_mhz phase_twelfths $&ph count $&cvi f*T $&ft done_fall_after_rise_ns $&fall_ns done_rise_after_fall_ns $&rise_ns"
  let n = n + 1
end
echo "windows $&nwin"
print double_counts missed_counts err_max_counts done_errors ovf_errors
.endc
.end
