# model: design notes

The model (`model/`, Python with numpy and scipy) is the signal chain written as its equations,
one method a stage of `model.Chain`. Its parameters come from block simulations that the model
bench (`benches/model_bench.py`, bench `model`) runs at its own corner through the sign-off's
header and netlist; nothing is typed in from an earlier run. The bench writes them to
`model_parameters.json` in its run folder, and `make model` reads those files for the records
that are too long for CI.

## Equations

| stage | equation | parameter | from |
|---|---|---|---|
| electrode | V_SG = V_G7 + S_N(T) (pH - 7), S_N = ln(10) kT/q | V_G7 = 1.1 V | design constant |
| sensing branch | I_S(V_SG) | curve, cubic spline | front deck, drawn core |
| offset DAC | I_M = I_S - I_P - o I_U | I_P, I_U | front deck, least-squares line over codes 0 to 127 |
| gain array | I_R = G(g) I_M, G(g) = G_F + g G_U | G_F, G_U | gain deck, least-squares line over codes 0 to 63 |
| ring | f = K_R(I_R) I_R | curve, cubic spline | ring deck, drawn core |
| counter | N = floor(f T_gate), T_gate = 1 ms | - | - |
| noise | v_n(f, V_SG), referred to the electrode | density at three levels | noise deck, schematics |

The model does not extrapolate: a V_SG or I_R outside its curves raises `ModelRangeError`. A
ring with no current stands still (f = 0).

## Block simulations

Every deck runs at the bench's corner, supply and temperature (and mismatch sample, under
`--samples`) with the bench sources of the macro: IBIAS 2 uA and codes as static levels.

- Front deck (`front.sp`): the drawn core fed by the schematics of bias and offset_dac, as in
  the macro, with a 0 V ammeter between the DAC and D. A DC sweep of V_SG from 0.85 to 1.35 V
  in 5 mV steps at reset codes reads V(D) and the DAC's current. The core's diode curve
  I_diode(V_D) is then read on the same instance with V_SG at 0 and a bench sink pulling 4.5
  to 26 uA from D. I_S is I_diode(V_D) + I_off at each point, so each point keeps the drain
  voltage that it has in the macro. The same deck sets every offset code at V_G7 for the law.
- Gain deck (`gain.sp`): the schematics of bias, sense, offset_dac, gain_dac and starve_mirror
  with S1 to S3 held where the noise bench holds them (the running macro's level during a
  stage's falls, VDD less a drop per corner: the `.param drop_` and `bfall` lines of
  benches/noise.sp, read by the bench; docs/notes/benches.md), ammeters at the sense drain, the
  DAC and the gain array's output. The ratio I_R/I_M is read at every gain code at V_G7 and
  offset 64.
- Ring deck (`ring.sp`): the drawn core with its sense off (V_SG = 0; its starving mirror
  makes its own VCAS and VKEEP, so no bias cell), A loaded by the buffer, and a bench sink pulling I_D from D at 13 levels from 0.8 to 20 uA
  (geometric). Each level is its own transient from its own operating point, A held at 2/3 of
  vdd by `.ic`, trtol 1 and a 1 ns step; f is read over 10 periods after the first 3 edges.
  I_R is G(42) I_D with the fitted law, so at gain 42 the model's f against I_M is the drawn
  core's own. The runs go from the top level down, each sized from the frequency per ampere
  that the level above read.
- Noise deck (`noise.sp`): the noise bench's circuit (schematics, S1 to S3 held, reset codes),
  at V_G7 - 205 mV, V_G7 and V_G7 + 205 mV, from 1 Hz to 1 kHz at 20 points a decade, without
  KLU. The rms from 1 to 500 Hz is integrated as a power law between points.
- IBIAS deck (`ibias.sp`, bench `model` only): the noise deck's circuit at V_G7 and reset
  codes; three operating points read S1's current: as it is, with IBIAS 1 % high, and with V_SG
  1 mV high. The ratio of the two changes refers an IBIAS error or noise current to the
  electrode (R27).
- Transfer decks (`transfer_reset.sp`, `transfer_trimmed.sp`, `transfer_full.sp`, bench `model`
  only): the whole macro at one code pair each, as the transfer bench runs it (R_EL 1 Mohm,
  9 points over V_G7 +/- 205 mV, trtol 1, KLU, 1 ns, `.ic v(ring)={2*vdd/3}`, f over 10 RING
  periods from 1.5 us into each point). Each point is held for 1.5 us plus 11 edges at 0.7 of
  the model's frequency there. The three pairs are the reset codes (offset 64, gain 42), the
  codes of the model's own two-point trim at the run's temperature, and offset 0 with gain 63.

## Figures

`agree_pct` (row model_agreement) is the worst, over the three code sets, of the largest
|f_model - f_transistors| over the 9 points in % of that set's transistor span (R28); each set's
figure is printed too (agree_reset_pct, agree_trimmed_pct, agree_full_pct, with its codes). At
the reset codes alone the scale of the gain and offset laws cancels by construction: a gain unit
doubled with G(42) kept, or an offset step doubled with I_off(64) kept, changes nothing there,
and the trimmed codes and offset 0 with gain 63 see it (test_model.py,
`test_a_law_scaled_about_the_reset_codes_fails_the_agreement`).

`dr_db` (row dynamic_range) is 410 mV over the rms input error at the gate T of the parameters
(1 ms), 20 log10(0.41 V / sqrt(v_n^2 + v_q^2)). v_n is the largest of the three levels' rms
noise over the band that a count of gate T sees, 1 Hz to 1/(2T) (500 Hz at 1 ms;
`figures.noise_band_hz`). v_q is the count's quantisation, 1/sqrt(12) counts, over the least
local slope of the count f T across the span, with the codes that the two-point trim of `trim/`
finds on the model at the run's corner. Both terms follow the gate: a 2 ms gate doubles the
slope in counts and halves the band (`test_dynamic_range_follows_the_gate`; the known answer on
the linear chain, 10,000 counts over 6 S_N in 1 ms, is 27,985 counts/V, 22.34 uV of noise,
10.32 uV of quantisation and 84.44 dB).

IBIAS (R27): `ibias_nv_per_pa` is the input-referred noise per unit of IBIAS noise (nV/rtHz per
pA/rtHz, the IBIAS deck's two changes), `ibias_uv_per_pct` the input shift for IBIAS 1 % high
and `ibias_counts_per_pct` that shift times the least slope at the trimmed codes.

Supporting figures: i_p_ua, i_u_na, dac_step_error_lsb (worst step between neighbouring codes
against I_U), dac_law_error_lsb (worst departure from the law), g_reset, g_fixed_units (G_F/G_U,
58 by design), g_law_error_pct, the sense current at the span's ends and middle, K_R at the ends
of the ring's curve, noise_band_low_hz and noise_band_high_hz, noise_uv, slope_counts_per_mv,
quantisation_uv, the model's trim codes and error, and the reset set's transfers point by point.

Run `signoff sim signoff/phosc.toml model --corner tt --out build/sim/model` (commit 11961e9), on
the merged extraction of the core:

| figure | value |
|---|---|
| agree_pct | 0.188 % FS (at most 1): reset 0.188, trimmed (offset 60, gain 31) 0.077, offset 0 gain 63 0.177 |
| dr_db | 82.1 dB (at least 62) |
| model's f, pH 4 end to pH 10 end, reset codes | 4.658 to 17.554 MHz |
| transistors' f, same points | 4.664 to 17.578 MHz |
| model's and transistors' f, offset 0 gain 63 | 7.532 to 22.749, 7.543 to 22.763 MHz |
| I_P, I_U | 2.748 uA, 20.04 nA |
| DAC step error, departure from the law | 0.001, 0.011 I_U |
| G(42), G_F/G_U | 0.6208, 58.12 |
| K_R at I_R 0.5 and 12.4 uA | 2.57, 2.00 MHz/uA |
| noise 1 to 500 Hz (largest of three levels) | 30.41 uV rms |
| least slope at the trimmed codes, quantisation referred to the input | 28.11 counts/mV, 10.27 uV rms |
| IBIAS: input-referred noise per unit of its noise | -78.6 nV/rtHz per pA/rtHz |
| IBIAS 1 % high | -1.572 mV at the input, -44.2 counts at the trimmed codes |
| model's trim at tt, 27 C | offset 60, gain 31, 0.97 % FS after trim |

With the planted fault offset_unit_length applied (a copy of the tree patched with
tests/faults/offset_unit_length.patch, `make netlist`, then the same command at tt) the bench ran
whole and read agree_pct 7.80 % FS: reset 7.80, the model's trimmed codes (offset 41, gain 31)
3.73, offset 0 gain 63 3.76; the row fails as the fault asks.

The bench took 277 s of ngspice time on one core (front 21 s, gain 7 s, ring 37 s, noise 1 s,
IBIAS 1 s, the three transfers 70 s each); it runs in CI at tt only. The earlier bench, with one
transfer at reset codes, read 0.091 % FS there: the figure moves by about 0.1 % FS between runs
of the same design, since Magic writes the extraction's capacitors in another order each time
(docs/notes/layout.md).

The trim bench on the transistors gives the same codes at tt (trim notes, "Frequency read with
a coarse step set the wrong gain").

### On the rebalanced stack (fifth issue)

The block decks take the new port lists (bias without VCAS; the starving mirror, which makes its
own VCAS and VKEEP, with both as ports; the core without VCAS), and the gain, noise and IBIAS
decks hold S1 to S3 at the falls' level of the noise bench. `signoff sim signoff/phosc.toml model
--corner tt` on the drawn macro at 081d953 (C_N 4.7 um, the stack's branch up to f2a21e3),
190 s on one core:

| figure | value |
|---|---|
| agree_pct | 0.413 % FS (at most 1): reset 0.152, trimmed (offset 60, gain 31) 0.191, offset 0 gain 63 0.413 |
| dr_db | 81.4 dB (at least 62) |
| model's and transistors' f, pH 4 end to pH 10 end, reset codes | 4.656 to 17.549, 4.663 to 17.532 MHz |
| K_R at I_R 0.5 and 12.4 uA | 2.56, 1.99 MHz/uA |
| G(42), G_F/G_U | 0.6215, 58.08 |
| noise 1 to 500 Hz (largest of three levels) | 33.17 uV rms |
| least slope at the trimmed codes, quantisation referred to the input | 28.17 counts/mV, 10.25 uV rms |
| IBIAS 1 % high | -1.561 mV at the input |
| model's trim at tt, 27 C | offset 60, gain 31, 0.99 % FS after trim |

Earlier runs of the same command on this issue: before the rebalance (RING off the pins, S at
the falls' level) 0.422 % FS and 82.1 dB; on the first rebalance's schematic (8b2111a,
`--schematic`) 0.272 % FS and 81.4 dB; on its drawing with C_N 5.1 um (ed6dcf0) 0.371 % FS and
81.4 dB, K_R 2.17 MHz/uA at 0.5 uA (docs/notes/ring.md, item 9); at 73e0669 (C_N 4.7 um, the
keeper replica 32/0.5) 0.400 % FS and 81.4 dB; at 8289421 (the stack's VCAS from its own
output) 0.212 % FS (reset 0.148, trimmed 0.209, offset 0 gain 63 0.212) and 81.5 dB, a move of
0.2 % FS of the kind that runs of the same design show (above). The noise rose from 30.4 to
33.2 uV rms with the 24/12 bottoms, as the architecture expected (about 36).

## Records of make model

`make model` runs the bench at tt, then `model_blocks` (the block simulations alone, with no
row) on 20 fixed-seed mismatch samples and at 0 and 70 C, then `python3 -m model records`,
which writes the records and the CSV tables of the datasheet's plots:

- linearity: the model's end-point nonlinearity over the span (41 points) at every one of the
  8,192 offset and gain codes at tt, against the nonlinearity row's 2 % FS;
- trim over model dies: the spread of seven quantities over the samples (the sense curve's
  shift and scale against the tt curve, I_P, I_U, G_F, G_U, the ring's scale) is fitted with
  a normal distribution, 1,000 dies are drawn from it with a fixed seed, and each is trimmed by
  `trim/` at 27 C, against trim_error_mismatch's 3 % FS;
- drift: the tt model trimmed at 27 C, then the pH 7 count at 0 and 70 C with the parameters of
  those runs, against the stretch row drift's 3 % FS.

A record that misses its limit is written and marked failed, and `make model` then exits
non-zero, except for a stretch record (drift), which is printed and written and gates nothing. The run below (`make model JOBS=2`, tt, commit 11961e9 and its
successors, which leave the model and its bench as they were) took 1,109 s on two cores, the
netlist and layout steps included; its tt run read agree_pct 0.202 % FS (reset 0.189, trimmed
0.073, offset 0 gain 63 0.202) and dr_db 82.1.

| record | result | limit |
|---|---|---|
| linearity, 8,192 codes | worst 0.394 % FS (offset 0, gain 59), 0.129 % FS at reset codes | 2 % FS |
| trim, 1,000 model dies from 20 samples | at most 1.20 % FS after trim, mean 0.59, 99th percentile 1.12; none refused or clamped; before trim at most 21.2 % FS | 3 % FS |
| drift of the pH 7 count, 0 to 70 C | 8.48 % FS (9,514, 10,048, 10,896 counts at 0, 27, 70 C): failed (item 3) | 3 % FS, stretch |

On the same 20 seeds the model's own trim of each sample (bench `model_blocks`,
`trim_err_after_pct`) ends at 0.13 to 1.11 % FS; CI's trim bench on the transistors read 0.11
to 1.16 % FS (trim notes).

The DAC stays the architecture's linear law, fitted over all 128 codes. A group drawn at the
wrong size then moves the law's current at code 64, where only group 6 is on, by about
2^(k-1) times the group's relative error in units of I_U for group k below 6, and by 64 times
it for group 6. With the tt parameters, a computation on the model alone (no simulation) puts
the shift of agree_pct at 1.3 % FS for group 6 with 20 % more current a unit, 1.6 % FS for
group 5 or 0.8 % FS for group 4 with 50 % more, and under 0.5 % FS for groups 0 to 3 with
50 % more.

## 1. The noise analysis stopped short of 500 Hz
- Symptom: the first run of the bench stopped with "noise band 1 to 500 Hz lies outside the
  simulated 1 to 446.684 Hz" (`signoff sim signoff/phosc.toml model --corner tt`).
- Cause: ngspice's decade sweep from 1 Hz at 20 points a decade ends on the last grid point
  under the stop frequency, 446.7 Hz, when asked for 500 Hz. The noise bench's deck has the
  same sweep, so its integrated figure (29.18 uV rms at tt) covers 1 to 446.7 Hz.
- Fix: the noise deck sweeps to 1 kHz and the model integrates from 1 to 500 Hz: 29.63 uV rms
  at the noise bench's level (V_G7 + 205 mV).

## 2. The schematic's sensing branch carries more current than the drawn one
- Symptom: at V_G7 and reset codes the sense schematic carries 13.02 uA (gain deck,
  `i_s_schematic_mid_ua`) and the drawn core 12.39 uA (front deck, `i_s_mid_ua`), 4.9 % less
  (`signoff sim signoff/phosc.toml model --corner tt --out build/model/tt`). A model built on
  the schematic's I_S would miss the transistors' transfer by several % of the span.
- Cause: R_S is drawn as four L 13 um segments in series where the schematic has one of L 52 um.
  The kit's res_high_po model adds a head resistance to each segment (about 0.4 kohm) and
  0.25 um to each length, so by the model card the drawn R_S is about 6 % above the
  schematic's 25 kohm.
- Fix: I_S comes from the drawn core, at the drain voltage that it has in the macro (front
  deck). M_IS's current depends on its drain voltage, so the curve is read through the core's
  own diode at the macro's V(D) rather than with D forced to a fixed level. The schematic now
  draws R_S as the layout's four segments (sense notes, "The schematic's R_S was not the drawn
  one"), so the two agree.

## 3. The mid-scale count drifts by 8.4 % FS over temperature (stretch row)
- Symptom: with the trim at 27 C (offset 60, gain 31), the model's pH 7 count is 9,513 at 0 C,
  10,047 at 27 C and 10,890 at 70 C: a drift of 8.4 % FS against the stretch row's 3 %
  (`make model`, records of `signoff sim signoff/phosc.toml model_blocks --corner tt --at
  temp=0,70`).
- Cause: at fixed codes both the sense current and the ring's gain rise with temperature: at
  70 C, I_S at the low end is 7.64 uA (7.29 at 27 C) and K_R at the top of the curve
  2.12 MHz/uA (2.00), and the offset current moves little, so f at pH 7 rises by about 8 %.
- Fix: none in this design; temperature compensation (a reference ring) is later work. The
  record is kept as failed.

## 4. The agreement at reset codes could not see a scaled law (R28)
- Symptom: the design review doubled the gain unit while keeping G(42): model_agreement read
  0.000 % FS, while the transfer at the trimmed codes moved by 15.7 % FS. The linearity record
  over every code and the 1,000-die trim rested on laws never compared with the transistors.
- Cause: the transistors' transfer was simulated at the reset codes alone, where the gain law
  is G(42) and the offset law I_off(64) whatever their slopes.
- Fix: the bench simulates the macro's transfer at three code sets (reset; the model's own
  trimmed codes; offset 0 with gain 63) and agree_pct is the worst. On the linear chain a
  doubled gain unit or offset step, each kept at the reset codes, reads 0 there and over 1 % FS
  at the worst set (`test_a_law_scaled_about_the_reset_codes_fails_the_agreement`); the run
  above reads 0.188, 0.077 and 0.177 % FS.

## 5. The dynamic range's gate time was untested (R30)
- Symptom: every test passed with the slope doubled or the gate time dropped from the count
  rate; the noise band was the constant 1 to 500 Hz whatever the gate.
- Cause: the only known answers fed dynamic_range_db numbers, never a chain, and the bench
  integrated over a fixed band.
- Fix: `figures.dynamic_range` takes the chain: the slope in counts from f T_gate and the band
  1 Hz to 1/(2 T_gate) from the same gate. Known answers on the linear chain at 1 ms and 2 ms
  (`test_dynamic_range_follows_the_gate`, `test_dynamic_range_known_number`) fail on a doubled
  slope, a dropped gate time or a fixed band.

## 6. The drawn macro ran 4 % under the model
- Symptom: once the macro was drawn, model_agreement read 6.27 % FS at tt (`signoff sim
  signoff/phosc.toml model --corner tt`), the model 4 % above the transistors at every point.
- Cause: the ring's block deck (the drawn core with the buffer's leaves) left out the macro's own
  wiring on the ring node, 13.6 fF more than the core's A, with RING then rising over the middle
  stage.
- Fix: RING leaves the core by the channel (docs/notes/layout.md), and the ring's deck loads A
  with the macro's route, the capacitance on RING in the macro's extraction less that on the
  core's A and the coupling cell's IN, read from the sign-off's netlist (`route_load_f` in the
  bench; a missing subcircuit or a load outside 0 to 100 fF stops the bench). The same run read
  0.47 % FS, and CI's sign-off run of 8df1343 0.520 % FS.

## 7. make model stops on a mismatch sample whose ring starts late (open)
- Symptom: `make model JOBS=4` on a fresh clone of abbb993 stopped at mismatch sample 13 of
  `model_blocks`: in the ring's deck the level 5.23 uA read its 4th rising edge at 2.50 us and
  its 14th not at all before the run's end (3.16 us); every lower level then failed, since each
  run's length follows the frequency the level above read. The records in
  `docs/model_records.json` are therefore still those of the design before the stack was
  rebalanced (the table above).
- Cause: each level's transient starts from an operating point with the ring node held at 2/3
  of vdd; with the rebalanced stack and that sample's mismatch the ring left it slowly (at 8.9
  uA two levels before, the 4th edge came at 0.29 us). It oscillates once started.
- Tried: one more run 4 us longer for a level whose edges did not all come (commit 92c9dfe).
  The rerun read the level (14th edge at 3.89 us) and the levels below it, but the bench
  refuses any deck whose log holds a failed measurement, so `make model` still stopped; the
  change was withdrawn. Not fixed: the ring deck needs a start that does not depend on the
  operating point, or the bench a retry it accepts (signoff/pending, make_model).
