# Benches: what each deck measures and prints

The decks open with their title and a line or two; what they measure, and how, is here. The
text is the decks' former opening comments.

## bridge (`benches/bridge.sp`)

```
Measures COUNT through the analog-digital bridges (R7): ideal FOUT pulses
at 1, 5, 20 and 47 MHz, six GATE phases each ((2j+1)/12 of a FOUT period,
j = 0..5), 20 us windows (f*T = 20, 100, 400, 940), then two 20 us windows
with FOUT held low and held high (f*T = 0). COUNT and OVF are read when
DONE has risen after each window's close.
Prints one `case` line per window, then the figures: double_counts (windows
whose COUNT is above ceil(f*T), the R7 failure), missed_counts (below
floor(f*T)), err_max_counts (largest |COUNT - f*T|), done_errors (DONE not
falling at GATE's rise, rising before GATE's fall or not within three FOUT
periods after it, or not measured), ovf_errors (OVF high).
The counter is compiled to $ROOT/build/rtl/phosc_counter.vvp by
`make rtl` or benches/bridge.sh, which then write the stamp
phosc_counter_built.sp included below; $ROOT is the project root.
```

## noise (`benches/noise.sp`)

```
Row: noise reads noise.vn_uv (tt).
.noise of the current out of the starving mirror's first output S1, referred to the electrode
source (V_SG through R_EL = 1 Mohm), integrated from 1 Hz to 500 Hz. The ring is replaced by
S1..S3 held at the level the running macro shows during a stage's falls (below, "S1 to S3 in
the stack and noise benches"), so the ring's own devices are excluded.
Cells: bias, sense, offset_dac, gain_dac, starve_mirror (which makes its own VCAS and VKEEP);
IBIAS 2 uA ideal (noiseless).
Operating point: top of the 410 mV span (V_G7 + 205 mV), where I_M, and so the mirrors'
share, is largest; reset codes (offset 64, gain 42).
Printed: vn_uv (rms, 1 Hz to 500 Hz), vn_1hz_uv_rthz and vn_100hz_nv_rthz (density), and
s_hold_v, the level S1..S3 are held at.
```

The sweep is linear, 500 points from 1 Hz to 500 Hz. It was `dec 20 1 500`, whose last point is
446.7 Hz, so the row integrated 1 Hz to 446.7 Hz (29.18 uV rms at tt); the model bench, which
integrates to 500 Hz, showed the shortfall (29.63 uV rms on the same cells). With the band
closed and R_S drawn as four segments (docs/notes/sense.md) the row read 30.4 uV rms at tt
(`signoff sim signoff/phosc.toml noise --corner tt`). With the rebalanced starving mirror (24/12
bottoms, whose 1/f noise at a fixed current rises about 1.33 times) and S held at the falls'
level, the same command reads 33.2 uV rms at tt (081d953; 33.1 at 8289421; row noise, at most
60).

## ring (`benches/ring.sp`)

```
ring: design bench for the current-starved ring alone, f against I_R and its bow (R5)
Measures: the ring cell with ideal starving currents into S1, S2, S3, at I_R = 1, 2, 3, 4,
  6, 8, 9, 10 uA (the span is 2 to 9 uA) and 20 uA (the ff_hot extreme: f at most 60 MHz),
  one transient each, started from a supply ramp so start-up is tested at every point.
  Each sink is I_R while V(Sk) > 0.1 V and falls linearly to 0 toward 0 V, like a mirror
  output, not an ideal source. Runs at the corner, temperature and {vdd} the runner sets.
f: from the rising crossings of A through vdd/2, the 6th to the 21st (15 periods, the first
  five edges are start-up). Simulated for 30 us/I_R[uA], at least 30 periods while
  K_R >= 1 MHz/uA, in steps of at most 1 ns. reltol 1e-4: coarser steps move f by 0.1 % and
  the bow by 0.3 points.
Figures:
  f_<n>ua_mhz         f at I_R = n uA (n = 1 2 3 4 6 8 9 10 20)
  k_r_2ua_mhz_per_ua  K_R = f/I_R at the low end of the span (2 uA)
  k_r_9ua_mhz_per_ua  K_R at the top of the span (9 uA)
  bow_pct             end-point nonlinearity over 2 to 9 uA: the deviation of f at 3, 4, 6 and
                      8 uA from the straight line through f(2) and f(9), the one largest in
                      magnitude, signed, in % of f(9) - f(2); positive when f lies above the
                      line (concave, K_R falling as I_R rises), negative when convex
  t0_ns               estimate of the unstarved edge delay T0: least-squares fit over the
                      eight points 1 to 10 uA of the stage delay 1/(3f) = a/I_R +
                      b*ln(I_R)/I_R + t0, i.e. charge per stage Q = C*dV_eff + T0*I_R with
                      dV_eff = dV0 + n*U_T*ln(I_R) (the next stage's pfet trips where it
                      carries I_R, in weak to moderate inversion); t0 is the part of the
                      stage delay that neither scales with 1/I_R nor grows with the trip
  t0_fit_rms_ns       rms residual of that fit (a few 10 ps when the model holds)
  i_ring_9ua_ua       average VDD current of the ring at 9 uA over the same 15 periods
  monotonic           1 when f rises strictly from each point to the next, 1 to 20 uA, else 0
A point where the ring does not oscillate fails its measurement and voids the run.
```

## stack (`benches/stack.sp`)

```
Design bench `stack` (no row): run at ss_cold and tt (R3, R9, R11), before the ring is added.
The front end without the ring: S1..S3 are held at the level the running macro shows during a
stage's falls (below, "S1 to S3 in the stack and noise benches"); the keepers are then off.
V_SG at the span ends V_G7 -/+ 205 mV; V_G7 = 1.1 V is the macro's one design constant.
Codes: reset (offset 64, gain 42); offset 127 at the low end; offset 0, gain 63 at the top.
Figures, at the corner of the run:
  is_lo_ua, is_hi_ua   I_S at the span ends, reset codes
  im_lo_min_ua         I_M at the low end, offset 127, gain 42 (R3: at least 1 uA, so the ring never stops)
  ir_hi_max_ua         I_R into the starving mirror at the top, offset 0, gain 63 (highest frequency)
  vsg_diode_v          gain_dac diode V_SG at the top, offset 0, gain 63 (budget: at most 0.9 V)
  vs_hi_v              V(S) of M_IS at the top, reset codes (budget: at most 0.47 V)
  vds_spare_mv         V_DS of M_IS at the top (offset 0, gain 63) less the drain voltage at which a
                       copy of sense at the same V_SG loses 1 % of its current (budget: at least 100 mV)
  ip_ua, iu_na         pedestal I_P (offset 0) and one code's step I_U (offset 1 less offset 0) into D
  nref_ua              current of the NREF line, read as the current of a copy of MN_R (W/L 1/20)
  vcas_v, vkeep_v      VCAS and VKEEP, made inside the starving mirror, at V_G7 and reset codes
  s_hold_v             the level S1..S3 are held at
  vx_hi_mv             the bottom V_DS of the starving mirror's first output at I_R max
```

## S1 to S3 in the stack and noise benches

The stack and noise benches, and the model's gain, noise and IBIAS decks (which read the lines
from benches/noise.sp), hold S1..S3 through a 0 V ammeter each from one behavioural source
(noiseless in `.noise`): VDD less a drop for the run's corner, the corner told by the supply
and the temperature (above 1.85 V ff_hot, above 1.755 V tt, else ss_cold under 35 C and ss_hot
over it). Each drop is the corner's supply less `s_fall_v`, the mean S3 level during its
stage's falls (RING falling from 0.9 vdd to vdd/2), that the stack margin bench prints on the
running macro at the top of the span with offset 0 and gain 63. There the mirror, not a keeper,
carries the stage's current, so its noise and its ratio set the timing (the design review's
correction to R23). Figures of the drawn macro at 73e0669 (`signoff sim signoff/phosc.toml
stack_margin --corner C`; 081d953 and 8289421 read the same within 1 mV), and of the first rebalance's
schematic at 8b2111a (`--schematic`) beside them:

| corner | s_fall_v drawn (V) | drop held (V) | s_fall_v schematic, 8b2111a (V) |
|---|---|---|---|
| tt, 1.80 V | 0.858 | 0.942 | 0.858 |
| ss_cold, 1.71 V | 0.733 | 0.977 | 0.736 |
| ss_hot, 1.71 V | 0.762 | 0.948 | 0.764 |
| ff_hot, 1.89 V | 0.979 | 0.911 | 0.978 |

A run at a supply or temperature that is none of the four corners' gets the drop of the corner
its supply and temperature point to, and prints the level it held (s_hold_v). The drops follow
the stack: a change of the starving mirror or the ring that moves s_fall_v by more than about
20 mV wants them read again.

Failure: the benches held S at the keeper clamp (R23's first test).
- Symptom: with S1..S3 held at the macro's clamp (0.39 V) in place of 0.7 V, the noise bench read
  623 uV rms and the stack bench's I_R came out at -2.5 uA (scratch runs at tt through `signoff
  sim`, docs/notes/starve_mirror.md item 6; pending item stack_noise_clamp).
- Cause: at the clamp the stage is off and its keeper conducts, so a source holding S carries the
  cascode's current less the keeper's, with the keeper's noise; the mirror does not set the
  timing there. R23's test asked for the wrong level (the design review's correction to R23).
- Fix: S held at the falls' level above (0.858 V at tt), where the keepers are off: noise 33.2 uV
  rms at tt; the stack bench's I_R at the top, offset 0 and gain 63, 11.26 uA at tt (081d953).

## transfer (`benches/transfer.sp`)

```
Rows: nonlinearity reads transfer.nl_pct, zero_scale reads transfer.f_zero_mhz,
span reads transfer.f_span_mhz (signoff/phosc.limits.toml).
The whole analog macro (phosc_analog) at reset codes (offset 64, gain 42), IBIAS 2 uA.
The sensor's electrode drives VSG through R_EL = 1 Mohm. One transient: the electrode is
stepped by PWL over 9 points, V_G7 - 205 mV to V_G7 + 205 mV in 51.25 mV steps (V_G7 = 1.1 V).
Each point is held t_k; f_k is taken from RING (the ring node before C_0, rising through
vdd/2) as 10 periods from the first rising edge after t_settle = 1.5 us into the point;
a point whose 11th edge falls past its end voids the run (no figure is printed).
Printed: f_mhz_pt0 .. f_mhz_pt8; f_zero_mhz = f_0; f_span_mhz = f_8 - f_0;
nl_pct = largest |f_k - end-point line| as % of f_span; nl_signed_pct, that deviation with its
sign (+: above the line, a concave transfer).
```

## fmax (`benches/fmax.sp`)

```
Row: fmax (the project's own, R3) reads fmax.f_mhz: at most 60 MHz, the range of the buffer
and the counter, at ff_hot.
The whole analog macro (phosc_analog) at the top of the 410 mV span (electrode at V_G7 + 205 mV
through R_EL = 1 Mohm), offset code 0 (least offset current) and gain code 63 (most gain).
A transient; after 4 us of settling, f is taken over 20 periods of RING (rising edges through
vdd/2) and of FOUT; f_mhz is RING's, f_fout_mhz FOUT's (equal when the buffer follows).
```

## supply (`benches/supply.sp`)

```
Row: supply_current reads supply.idd_ua (tt, 1.8 V, 27 C).
The whole analog macro (phosc_analog) at the top of the 410 mV span (electrode at V_G7 + 205 mV
through R_EL = 1 Mohm), reset codes (offset 64, gain 42). A transient; after 4 us of settling,
the current of the VDD pin is averaged over 20 whole periods of RING (rising edge to rising edge).
idd_ua adds the bench's IBIAS (2 uA, fed from its own 1.8 V source) to the VDD pin's current, so
the whole of the macro's draw is counted; idd_pin_ua is the VDD pin alone; f_mhz the frequency.
```

## counter_bridges (`benches/counter_bridges.sp`)

```
phosc_counter run by d_cosim on Icarus, for the whole-macro decks (count, typ, startup).
Included by a deck that has nets fout, gate and rst_n; gives cnt (COUNT as a voltage, 1 V a
count), done and ovf. The counter is $ROOT/build/rtl/phosc_counter.vvp (`make rtl`, which writes
the stamp included first: a missing .vvp hangs d_cosim, a missing stamp stops ngspice).
Bridges: no unknown band (in_low = in_high = vdd/2) and 10 ps delays (XSPICE's default is
1 ns), so no FOUT edge is seen twice (R7); one input and one output vector.
```

## buffer_loop (`benches/buffer_loop.sp`)

```
Row buffer_phase_margin reads pm_deg. The self-biased inverter is the replica in buffer_inverters
(input tied to output in spice/buffer.spice); its loop runs from its gate g to its output vm,
which carries C_M and R_F to x. vinj sits in series between vm and g, so the loop keeps its own
operating point and T = -v(vm)/v(g). IN is held low, then high; pm_deg is the smaller margin,
ugf_mhz its unity gain.
```

## buffer_swing (`benches/buffer_swing.sp`)

```
Rows buffer_headroom_high (over_vdd_v, at most 0.1), buffer_headroom_low (under_vss_v, at least
-0.1) and buffer_straddle (straddle_v, at least 0.2). The macro runs three points in one
transient: the low end of the span at reset codes (0 to 9 us), the top of the span at reset codes
(9 to 14 us), the top at offset 0 and gain 63 (14 to 19 us), each read over its last 2 us.
The buffer's nodes in_n, x, vm, y, z and FOUT give the highest level less VDD and the lowest
level; straddle_v is the lesser of x_max - V_M and V_M - x_min, V_M being inverter 1's trip from a
second buffer_inverters held at x = y by an ideal unity buffer (bench only). Per point: the same
figures with _pt1 to _pt3, x's extremes, the ring's low level, duty (high share at vdd/2) and f.
```

## core (`benches/core.sp`)

```
Row core_nonlinearity reads nl_pct (end-point fit, % of the run's span). phosc_core at gain
code 42 (its starving mirror makes its own VCAS and VKEEP), fed by the drawn bias cell (NREF) and
offset DAC at code 64 (D), which track the corner as in the macro; A carries the buffer's input
(3.4 fF).
f from A (rising through vdd/2) over 20 periods after 1.5 us of settling in each point.
```

## macro (`benches/macro.sp`, signoff/phosc_analog.toml)

```
Row macro_span reads f_span_mhz (the drawn macro alone, reset codes). FOUT over 20 periods at
the low end (from 1.5 us, V_G7 - 205 mV held 11 us) and at the top of the span (from 12.5 us);
prints f_zero_mhz, f_top_mhz, f_span_mhz, and RING and FOUT rising edges over the low end's
window with their difference, edge_mismatch. FOUT carries 20 fF.
```

## drift (`benches/drift_bench.py`, command)

```
Row: drift (stretch) reads drift.mid_drift_pct (tt).
The two-point trim of the trim bench at 27 C (pass 1 at reset codes, pass 2, the final codes from
trim/), then the pH 7 point alone at the final codes at 27, 0 and 70 C (a .temp after the
sign-off's header). At pH 7 the Nernst term is zero, so V_SG is V_G7 at every temperature and
the change is the macro's own. Counts are floor(f * 1 ms), f over 10 RING periods after 1.5 us
of settling. Printed: the final codes, mid_n_27c, mid_n_0c, mid_n_70c, mid_change_0c_pct and
mid_change_70c_pct (signed, % of the 10,000-count target span) and mid_drift_pct, the larger
magnitude of the two.
```

## model (`benches/model_bench.py`, command)

The model's block simulations, its agreement with the transistors at three code sets (reset,
the model's trimmed codes, offset 0 with gain 63) and IBIAS's sensitivity (rows dynamic_range and
model_agreement, tt; about 260 s of ngspice on one core); the ring's deck loads A with the macro's
route to the buffer, read from the macro's extraction in the sign-off's netlist. Described in
`docs/notes/model.md`.

## logic (`benches/logic.sh`, command) and flow (`flow/run.sh`, command)

The digital block's self-checking bench and reset test on Icarus (rows logic_failures and
reset_unknowns), and the stock OpenROAD flow (rows route_violations, slack_slow and slack_fast);
described in `docs/notes/trim_register.md`, `docs/notes/counter.md` and `docs/notes/flow.md`.


## stack_margin (`benches/stack_margin.sp`)

Rows cascode_margin (stack_margin.margin_mv, at least 50 mV) and ring_floor
(stack_margin.floor_headroom_v, at least 0.15 V), every corner. The macro runs at the top of the
span with offset 0 and gain 63, RING loaded as in fmax, FOUT with 20 fF. Over 10 RING periods
after 4 us it takes the least V_DS - V_DSAT of the four cascodes and four bottom devices of the
starving mirror; V_DSAT comes from replicas of their sizes driven by copies of the macro's node
voltages, so the deck runs on the drawn core, whose labels name the probed nets. The takeover
level is the gate voltage at which a replica of the ring's pull-up, drain at vdd/2, sources I_R
(the mean current of the third bottom replica); ring_floor is that level less RING's low level.
Also prints bottom_mv, cascode_mv, f_mhz, ir_a, ring_low_v and takeover_v. About 30 s a corner.
Details in `docs/notes/starve_mirror.md`, item 5.

## offset_step (`benches/offset_step.sp`)

```
Row offset_step reads offset_step.step_error_lsb (at most 0.5 LSB, every corner; R29).
bias and offset_dac alone, IBIAS 2 uA, D held at vdd - 0.64 V; one op for each of the 128 codes.
Printed: lsb_na = (I(127) - I(0)) / 127; i0_ua, i127_ua; step_error_lsb = worst
|I(k+1) - I(k) - LSB| / LSB; worst_step_from, the k of that step.
```

