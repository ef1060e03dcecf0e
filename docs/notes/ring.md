# ring: design notes

Cell `xschem/ring.sch`, ports `VDD VSS S1 S2 S3 A`. Design bench `benches/ring.sp` (R5).

## What was built

Three identical stages; stage k drives ring node n1, n2, A (k = 1, 2, 3), its nfet
source is port Sk, where the starving mirror's k-th output sinks I_R. Only the falls
are starved; the rises are unstarved pull-ups. Per stage:

| device | size | why |
|---|---|---|
| MPk | pfet_01v8_hvt W/L = 24/0.35, nf = 2 | wide: once it carries I_R the rise is quick and its trip moves only a few n*U_T per e-fold of I_R; hvt and L = 0.35 raise \|V_TP\|, so dV_eff is large against that growth (bow least spread over corners) and the ring draws about 1.6*I_R |
| MNk | nfet_01v8 W/L = 1/0.15 | only a switch to Sk; 20 uA needs well under 0.3 V of V_DS with the gate at VDD; minimum size loads the previous node least |
| CNk | cap_mim_m3_1 4.7 x 6.57 um, 65 fF (c0 on the node, c1 on VSS) | with the next stage's gates (about 70 fF) and the drawn core's wiring (about 15 fF) keeps the trim's gain codes 7 (ss_cold) and 8 (ff_hot) codes inside the row's 3 to 60 with the rebalanced stack (item 9); it was 6.75 x 6.75 um (95 fF) on the schematic before the core was drawn (item 8), when the table below was run |

Charge per stage and transition Q = I_R/(3f) is 155 fC at 2 uA and 174 fC at 9 uA (tt), from the
ring bench below with the earlier C_N.

C_N is set in `xschem/ring.sch` (CN1..CN3) and in `layout/core.tcl`'s `stage` proc together, so
that LVS matches (`signoff extract signoff/phosc_core.toml phosc_core` fails on the MIMs' area
otherwise). Only its width moves: the length 6.57 um keeps the cap's edge on the m4 strap to its
top plate and on the m3 strap of its bottom plate (item 8).

Figures of the drawn macro at 081d953 (C_N 4.7 um, the stack's branch up to f2a21e3), each
from `signoff sim signoff/phosc.toml BENCH --corner C` (trim with `--samples 0 --at temp=27 --at
vdd=1.8`):

| corner | trim gain / offset code | span MHz | f_zero MHz | nonlinearity % FS | fmax MHz |
|---|---|---|---|---|---|
| ss_cold | 53 / 34 | 10.44 | 2.80 | 0.112 | - |
| tt | 31 / 60 | 12.87 | 4.66 | 0.117 | - |
| ss_hot | - | 10.63 | 3.80 | 0.258 | - |
| ff_hot | 11 / 92 | 16.18 | 7.86 | 0.416 | 30.57 |

Rows trim_gain_code (3 to 60), trim_offset_code (8 to 119), span (at least 8 MHz), zero_scale,
nonlinearity and fmax (at most 60 MHz) are met; the trim error after trim read 0.29 % FS at ss_cold,
0.89 at tt and 0.85 at ff_hot in the same runs (row trim_error, at most 3).

## Ring bench at the four corners

Command: `python3 benches/run_deck.py CORNER benches/ring.sp`, a script since replaced by
`signoff sim` (after `make netlist`, or
xschem as in the convention into build/xschem/), CORNER = tt, ss_cold, ss_hot, ff_hot.
Ideal sinks (I_R while V(Sk) > 0.1 V), supply ramp start-up, f over 15 periods of A.

| corner | f(2 uA) MHz | f(9 uA) MHz | K_R 2 / 9 uA MHz/uA | bow % | t0 ns | f(20 uA) MHz | ring I at 9 uA, uA | wall time |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 4.303 | 17.26 | 2.152 / 1.917 | +1.52 | 0.81 | 35.5 | 14.5 | 5.3 s |
| ss_cold, 1.71 V, 0 C | 3.679 | 14.82 | 1.840 / 1.646 | +1.44 | 0.89 | 30.6 | 12.6 | 5.2 s |
| ss_hot, 1.71 V, 70 C | 4.047 | 16.06 | 2.024 / 1.784 | +1.69 | 1.01 | 32.8 | 13.9 | 6.6 s |
| ff_hot, 1.89 V, 70 C | 5.191 | 20.18 | 2.595 / 2.243 | +1.64 | 0.71 | 41.4 | 18.6 | 6.7 s |

Monotonic and oscillating from 1 to 20 uA at every corner (`monotonic = 1`). The t0 fit's rms
residual is 14 to 39 ps. Bow converged: a 4x finer step and reltol 2e-5 moved ss_hot from
1.686 to 1.678 %; measuring periods 16 to 31 instead of 6 to 21 moved tt from 1.514 to 1.510 %.

With the buffer cell on A (ring + buffer, sinks with a 0.25 V knee, scratch run
`build/ring_work/rbx.py CORNER "['real']"`), f is 0.5 to 0.6 % lower at every current and
corner, uniformly; the bow moves by at most 0.02 points.

## Failures met

1. **Bow 2.6 % with a narrow pull-up.** First sizing, pfet_01v8 W/L = 4/0.15, MIM 10 x 10:
   tt bow +2.60 %, K_R 1.96 to 1.65 MHz/uA (scratch sweep `sweep.py "wp=4"`). Cause: R5; the
   next stage's pfet must overcome I_R, its trip V_SG grows with I_R, and a narrow pfet needs
   a large extra V_SG to complete the rise. Fix: wide pull-ups: W = 16 to 32 gave 1.4 to 1.7 %
   at tt; past W = 32 the added gate capacitance (which itself switches on near the trip)
   cancels the gain (W = 64: 1.50 %).
2. **Ring current and ff_hot bow with pfet_01v8.** Wide pfet_01v8 (W = 16 to 32) drew 21 to
   22 uA at 9 uA (dV_eff small against the 1.7 V swing) and bowed 2.0 to 2.1 % at ff_hot
   (W = 24, L = 0.35: 2.08 %). Cause: low \|V_TP\| at ff, hot makes dV_eff small, so its
   log growth weighs more. Fix: pfet_01v8_hvt: ring current 14.5 uA (tt), 18.6 uA (ff_hot).
3. **Corner spread of the bow with L = 0.15.** hvt at L = 0.15 (W = 12, 16): tt 1.32 to
   1.40 %, ff_hot 1.99 to 2.05 %. A grid over L = 0.25, 0.35, 0.5 and W = 8 to 48
   (`grid.py`, `scan.sh W L C`, results in build/ring_work/grid.txt, scan1.txt) gave the
   smallest worst case, 1.62 to 1.69 %, at L = 0.35, W = 20 to 24; L = 0.5 is worse (gate
   capacitance). Chosen W/L = 24/0.35. Still open: ss_hot +1.69 %, ff_hot +1.64 % are above
   the +1.5 % end of the budget (see below).
4. **Bow figures that jumped between neighbouring sizes** (1.1 % and 3.1 % for W = 16 at two
   MIM sizes). Cause: default reltol and about 40 points a period; crossings were off by
   about 0.1 % of f. Fix: `.options reltol=1e-4` and a step of 1/12000 of the run
   (converged to 0.01 point, item above).
5. **t0 definitions that did not measure T0.** The 50 % delay of the rising edge was
   negative at low I_R (the output completes its rise while the starved input is still above
   mid-swing) and 5 ns at 9 uA with hvt; the local intercept of T/3 against 1/I_R at 8 to
   10 uA read 1.4 to 2.0 ns for every size, since it absorbs dV_eff's growth. Fix: fit the
   stage delay over 1 to 10 uA to a/I_R + b*ln(I_R)/I_R + t0 (the pfet trips in weak to
   moderate inversion): t0 falls with width as it should (pfet_01v8, L = 0.15: W = 4: 1.9 ns, W = 32: 0.2 ns).
   A basis I_R^(-2/3) (the architecture's I_R^(1/3) growth) fitted no better and gave
   negative t0: in this ring dV_eff grows as n*U_T*ln(I_R), not as I_R^(1/3). The model
   (`model/`) should carry f = I_R / (3*(a + b*ln(I_R) + t0*I_R)) in that form.
6. **The first buffer collapsed A's swing.** Ring + first buffer (C_0 = 2.3 pF straight on
   A, R_F = 1.2 Mohm): at ff_hot, 1 uA, A swung only 0.99 to 1.89 V (RING never crossed
   vdd/2: 1 edge against 98 on OUT), and the ring's bow rose from 1.59 to 2.34 % (tt), 1.72
   to 2.71 % (ff_hot). Cause and fix in docs/notes/buffer.md (R_F's current through C_0 into
   A); with the final buffer, item above.
7. **Bench mechanics.** A `.param` named `ln` is read as the function; vectors made by `let`
   before a `tran` vanish with the plot (kept in the const plot made before the first run,
   element-assigned); `set x = 1mhz` reads as 0.001 (quoted now); `>` in `.control` is a
   redirection (`gt` used).

8. **The drawn core's wiring slowed the ring by 15 %.** Symptom: with C_N cut from
   6.75 x 6.75 to 6.57 x 6.57 um for the 5 fF a node that R21 estimated, the extracted core
   ran at 4.14 to 15.64 MHz over the span (core bench, tt) against 5.08 to 18.53 MHz on its
   schematic. Cause: the extraction puts 14.3, 14.4 and 16.5 fF on n1, n2 and A, about 7 fF of
   it inside the kit's cells (the MIM's plates outside its device area, the pfet's drain
   and source stripes). Fix: C_N narrowed to W 5.4, L 6.57 um (75 fF), which keeps the
   trim's gain codes inside 3 to 60 with room at both ends. Runs on the extracted core
   (`signoff sim signoff/phosc_core.toml core --corner tt`; `signoff sim signoff/phosc.toml
   trim --corner C --at temp=27 --at vdd=1.8 --samples 0`):

   | C_N (um) | core bench, tt: f_zero / span (MHz) | trim gain code ss_cold / ff_hot |
   |---|---|---|
   | 6.57 x 6.57 | 4.14 / 11.49 | not run |
   | 5.4 x 6.57 | 4.66 / 12.89 | 54 / 10 |
   | 5.2 x 6.57 | not run | 51 / 8 |
   | 4.8 x 6.57 | 4.98 / 13.74 | not run |

   A square cut (5.9 x 5.9 or 5.6 x 5.6) moved the cap's edge off the m4 strap that reaches
   its top plate (met4.5b in Magic's DRC), so only the width is cut.

9. **The rebalanced stack left the trim's gain code at ss_cold 2 codes from the row's end.**
   Symptom: with RING off the macro's pins (main's 8803454) and the starving mirror rebalanced
   (stack's branch: 24/12 bottoms, 8/0.5 cascodes, VKEEP and VCAS made inside, then the keeper
   replica at 32/0.5), the trim needed gain code 58 at ss_cold and 14 at ff_hot on the drawing,
   where R21 asks for at least 3 codes inside the row's 3 to 60 and the ss_cold code nearer
   mid-range than the 58 of CI's run of 8df1343. Cause: the design review expected the rebalance
   to slow the ring about 5 % (the falls no longer run 4.9 to 6.1 % over I_R) and RING's route to
   give back about 4 %. RING's leaving moved ss_cold by one code (58 to 57: the ring node still
   runs on m4 to the buffer). The first rebalance (6e5b33e) shifted the whole transfer down
   rather than its span: the drawn core's K_R at I_R 0.5 uA fell from 2.51 (before the
   rebalance, C_N 5.4 um) to 2.17 MHz/uA (ed6dcf0, C_N 5.1 um) while at 12.4 uA it stayed at
   1.95 to 1.94 (model bench, tt), and the offset code at ss_cold fell from 35 to 16 with the
   gain code unchanged; the stack's keeper replica at 32/0.5 (6f9ae82) brought the low end back
   (offset 33) and took the gain code to 58. Fix: C_N narrowed from 5.4 to 4.7 um (13 % less area): gain codes 53
   (ss_cold), 31 (tt) and 11 (ff_hot), 7 and 8 codes inside the row's ends. Runs (`signoff sim
   signoff/phosc.toml trim --corner C --samples 0`, the rows at 27 C and 1.8 V; the first line
   is CI's run):

   | design | C_N width (um) | gain code ss_cold / tt / ff_hot | offset code ss_cold / tt / ff_hot |
   |---|---|---|---|
   | drawn macro, CI's run of 8df1343 | 5.4 | 58 / 34 / 13 | 35 / 60 / 93 |
   | RING off the pins (8803454), drawn | 5.4 | 57 / not run / not run | 34 / - / - |
   | the same, drawn | 4.8 | 49 / not run / 8 | 34 / - / 93 |
   | before the rebalance, schematic (no wiring) | 5.4 | 46 / not run / not run | 31 / - / - |
   | first rebalance (8b2111a), schematic (no wiring) | 5.4 | 47 / 22 / 2 | 11 / 41 / 77 |
   | first rebalance (fc5537d), drawn | 5.4 | 57 / not run / 14 | 16 / - / 73 |
   | first rebalance (ed6dcf0), drawn | 5.1 | 53 / 32 / 12 | 15 / 41 / 73 |
   | keeper replica 32/0.5 (stack's 1543f2c merged), drawn | 5.1 | 58 / not run / 14 | 33 / - / 92 |
   | the same, drawn | 4.8 | 54 / not run / 12 | 33 / - / 93 |
   | the same (73e0669), drawn | 4.7 | 53 / 31 / 11 | 34 / 60 / 93 |
   | the stack's VCAS and VKEEP MIMs at 1.0 pF (da99136), drawn | 4.7 | 53 / not run / 11 | 34 / - / 92 |
   | the stack's VCAS diode 1/15.5 and taller core (081d953), drawn | 4.7 | 53 / 31 / 11 | 34 / 60 / 92 |
   | the stack's VCAS from its own 1/8 output (8289421), drawn | 4.7 | 53 / 31 / 11 | 34 / 60 / 93 |

   On the drawing a 1 % cut of C_N's width moves the ss_cold code by about 0.7 code and the
   ff_hot code by about 0.5; a run of the same drawing can move a code by one, since Magic writes
   the extraction's capacitors in another order each time. The schematic reads about 10 codes
   under the drawing at ss_cold (it has no wiring on the ring nodes), so C_N is set on the
   drawing. The trims at ss_cold and ff_hot now span 42 codes of the 57 that the row allows; a
   stack or ring change that moves them wants this table run again.

   Crossings D and E of docs/notes/corners.md at the trim's 27 C and 1.8 V (a scratch configuration
   of kind models with those two corners, the project's cells and the trim bench, not kept; `signoff
   sim CONFIG trim --corner C --samples 0 --at temp=27 --at vdd=1.8` on 081d953): slow process with
   resistors and capacitors low needs gain 15 (offset 68), fast process with them high gain 46
   (offset 51). The resistor and capacitor corner moves the codes more than the process does, and
   the four corners' pairing (ss with high, ff with low) holds the codes' extremes.

## Open

- Bow at ss_hot (+1.69 %) and ff_hot (+1.64 %) exceeds the ring's +1.0 to +1.5 % share by
  0.2 point; tt (+1.52) and ss_cold (+1.44) are at or inside it. The sizes above are the
  best worst case found over hvt/pfet_01v8, W = 4 to 64, L = 0.15 to 1; the remaining
  concavity is the weak-inversion trip (n*U_T*ln I_R against dV_eff of about 1 V), which
  width cannot remove. The signed budget (sense convex -0.8 to -1.2 %) still leaves the net
  under 2 % FS if the sense bows as planned.
- T0 (0.7 to 1.0 ns) meets the 1 ns budget at tt, ss_cold, ff_hot and sits at it at
  ss_hot (1.01 ns).
- The ring's low level with the bench's ideal sinks is 0.01 to 0.35 V; in the macro the
  starving mirror holds it near 0.25 V. The ring node is high 56 to 61 % of a period at
  mid-swing (the buffer bench's input is shaped on this).
