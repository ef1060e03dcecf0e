# drift: mid-scale drift over 0 to 70 C after the trim at 27 C

Row: drift (stretch, tt), at most 3 % FS (FS = 10,000 counts, the trimmed pH 4 to pH 10 span in
1 ms). Bench: `drift` (`benches/drift_bench.py`), which trims at 27 C through `trim/` and reads the
pH 7 count at 27, 0 and 70 C with the final codes held. The design as it stands reads 7.31 % FS
(drift bench in the sign-off run of `.ci/run` on a fresh clone of abbb993, the stack rebalanced and
the offset DAC segmented; the figures below are from the design before that, 8.39 % FS): the row
is missed. One attempt of three has been made; it met the row at tt and was
withdrawn because the macro stopped at a crossing of the specification's ranges.

## Causes
Before the change, `signoff sim signoff/phosc.toml drift --corner tt` gave final codes offset 60,
gain 31, and mid counts 10048 (27 C), 9508 (0 C), 10887 (70 C): -5.40 % and +8.39 % FS, figure
8.39 % FS. The count rises by about 0.2 % FS per kelvin, evenly on both sides of 27 C.

The stack bench at tt (`signoff sim signoff/phosc.toml stack --corner tt --at temp=0,27,70`,
reset codes) places the causes:

| figure | 0 C | 27 C | 70 C |
|---|---|---|---|
| I_S at the low end of the span (uA) | 7.36 | 7.64 | 8.00 |
| I_S at the top of the span (uA) | 18.65 | 18.71 | 18.72 |
| I_P (uA) | 2.730 | 2.750 | 2.776 |
| I_U (nA) | 19.92 | 20.06 | 20.24 |
| NREF (uA) | 0.891 | 0.897 | 0.905 |

The sensing current rises with temperature below its zero-TC point (2 to 3 % at mid-span from
27 to 70 C) and the ring's K_R rises about 5 % (the model's block runs in the brief of this work:
2.58 to 2.80 MHz/uA at the low end, 2.00 to 2.12 at the top), while the offset current
I_P + O*I_U, a copy of the ideal IBIAS, stays within 1 %. I_M = I_S - I_P - O*I_U then rises
about 3.5 % and f about 8 %.

With O = 60 the offset current is 3.95 uA and I_M at pH 7 about 9.3 uA; one uA of I_M moves the
mid count by about 10.8 % FS. Cancelling the drift takes +0.78 uA of offset current at 70 C and
-0.50 uA at 0 C, that is +4,600 ppm/C on the whole 3.95 uA, close to linear in temperature.
Since I_P and I_U are both copies of NREF, a reference current NREF with that slope cancels it
without touching the offset DAC or the drawn core.

The kit's plain references fall short of that slope (exploratory ngspice decks at tt, not
figures): a Widlar source off the IBIAS diode gave +1,300 to +1,600 ppm/C, a constant-gm loop in
weak or moderate inversion +2,300 to +2,600 ppm/C (n*U_T*ln K/R, less the +514 ppm/C of
res_high_po), and the same loop in strong inversion +3,000 to +3,900 ppm/C (I in 1/(mu*R^2)).
The slope is therefore raised by taking a flat share of IBIAS off the loop's output.

## Attempt 1: NREF from a constant-gm loop less a flat share of IBIAS (met at tt, withdrawn)
- Change (`xschem/bias.sch`): MP2 no longer copies PB. A constant-gm loop (MG1 1/20 diode, MG2
  4/20 with RG, res_high_po 0.35 x 250 um, at its source; MPA, MPB lvt 2/20) carries
  I_G = 0.67 uA at tt; MP2 (lvt 4/20) puts 2*I_G into the NREF node and MNB1, MNB2 (1/20 in
  series, gates on IBIAS) take a flat 0.47 uA from it, so that the NREF diode MN2 carries 0.86 uA
  and its slope is 2*I_G/NREF = 1.55 times the loop's. Start-up from PB: MSP (lvt 0.42/20) lifts X
  while the loop is off, and MS (0.42/1) pulls NA down; once the loop runs, MSN (2/20 at N1)
  holds X near VSS. The offset DAC and the drawn core are unchanged.
- Why: I_G rises as 1/mu in strong inversion, and the subtraction brings the slope of NREF to the
  +4,600 ppm/C above; the loop's corner spread is small (exploratory decks: -7 % at ss, +14 % at
  ff at 27 C), since mu and RG move it in opposite directions at both slow and fast corners.
- First cut: MNB was a single 0.42/20 copy of IBIAS. `signoff sim signoff/phosc.toml drift
  --corner tt` gave 0.83 % FS (offset 55, gain 31; 10037, 9960, 10120), but the trim at ss_cold
  (`signoff sim signoff/phosc.toml trim --corner ss_cold --at temp=27 --at vdd=1.8 --samples 0`)
  stopped in pass 2 with "Timestep too small" at 2.4 ns. Cause: at ss the 0.42 um wide copy
  carried 1.24 uA against 0.41 uA at tt, as much as MP2 gave, so the operating point left NREF at
  0.30 V with the offset DAC off. Fix: two unit-wide (1/20) devices in series, as wide as MN1.
- Figures with the cell as committed (all `signoff sim signoff/phosc.toml BENCH`):

| row (limit) | run | figure | before |
|---|---|---|---|
| drift (at most 3 % FS) | `drift --corner tt` | 0.36 % FS: offset 67, gain 30; 9963, 9927 (0 C), 9978 (70 C); -0.36 / +0.15 % FS | 8.39 |
| trim_error (at most 3 % FS) | `trim --corner ss_cold --at temp=27 --at vdd=1.8 --samples 0` | 0.21 | 0.20 |
| trim_gain_code (3 to 60), trim_offset_code (8 to 119) | same, ss_cold | 54, 50 | 54, 38 |
| trim_error | `trim --corner tt --at temp=27 --at vdd=1.8 --samples 0` | 0.46 | 0.91 |
| codes | same, tt | 30, 67 | 31, 60 |
| trim_error | `trim --corner ff_hot --at temp=27 --at vdd=1.8 --samples 0` | 0.32 | 0.14 |
| codes | same, ff_hot | 10, 69 | 10, 84 |
| nonlinearity (at most 2 % FS) | `transfer --corner tt` | 0.159 | - |
| zero_scale (at least 1 MHz), span (at least 8 MHz) | `transfer --corner tt` | 4.87, 12.87 | - |
| supply_current (at most 80 uA) | `supply --corner tt` | 63.3 | 61.0 |
| noise (at most 60 uV rms) | `noise --corner tt` | 44.2 | 29.2 |
| startup (at most 1 count) | `startup --corner C`, tt / ss_cold / ss_hot / ff_hot | 0.37 / 0.41 / 0.56 / 0.43 | - |
| fmax (at most 60 MHz) | `fmax --corner ff_hot` | 30.6 | - |

  The "before" column is the trim note's extracted-core table and, for supply and noise, runs of
  this clone with the former bias (`noise supply --corner tt`). The offset codes now spread less
  over the corners (50 to 69 against 38 to 84), since NREF follows the process as the needed
  offset does (stack bench at each corner's own temperature: NREF 0.70 uA at ss_cold, 0.86 at tt,
  1.21 at ff_hot).
  I_M at the low end with offset 127 (stack bench, R3: at least 1 uA) is 2.56 (tt), 2.46
  (ss_cold), 1.66 (ss_hot) and 1.98 uA (ff_hot).
- NREF over temperature (`stack --corner tt --at temp=0,27,70`): 0.752, 0.862 and 1.026 uA
  (-4,720 ppm/C below 27 C, +4,430 ppm/C above); I_P 2.305, 2.641 and 3.144 uA; I_U 16.8, 19.3
  and 22.9 nA.
- trim_error_mismatch (`trim --corner tt --samples 20`): 0.21 to 0.93 % FS over the 20 fixed-seed
  samples (before: 0.11 to 1.16), final offset codes 51 to 87 and gain codes 30 or 31; the loop's
  mismatch moves NREF, and the trim takes it up.
- The noise row rose from 29.2 to 44.2 uV rms: the loop's devices and RG reach NREF, and the
  subtraction adds the noise of MNB1 and MNB2 while it removes none. It keeps 16 uV of margin.
- Result: drift 0.36 % FS with every row above kept; no further attempt was made.

### Withdrawn: the ring stops at slow process with resistors low

The crossings of docs/notes/corners.md were then run on this bias (stack, transfer and startup;
`signoff sim signoff/phosc.toml stack transfer startup --corner ss_cold --at temp=0 --at
vdd=1.89`, the same on ff_hot at 70 C and 1.71 V and at 0 C and 1.89 V, and a scratch
configuration for ss with resistors and capacitors low, 0 C, 1.71 V (D), and ff with them high,
70 C, 1.89 V (E)).

| crossing | NREF (uA) | I_P (uA) | I_U (nA) | I_M, low end, offset 127 (uA, at least 1) | transfer f_zero / span (MHz) | startup (counts) |
|---|---|---|---|---|---|---|
| A: ss, 0 C, 1.89 V, R high | 0.717 | 2.20 | 14.1 | 2.09 | 3.64 / 10.26 | 0.33 |
| B: ff, 70 C, 1.71 V, R low | 1.186 | 3.63 | 28.8 | 1.72 | 6.05 / 16.75 | 0.36 |
| C: ff, 0 C, 1.89 V, R low | 0.880 | 2.70 | 22.0 | 2.80 | 6.43 / 16.26 | 0.20 |
| D: ss, 0 C, 1.71 V, R low | 1.530 | 4.68 | 30.8 | 0.00 | run void (1.57 at the low end) | no gate read |
| E: ff, 70 C, 1.89 V, R high | 0.485 | 1.49 | 12.1 | 4.14 | 7.06 / 11.17 | 0.67 |

- Symptom: at D the offset DAC at code 127 takes all of the sensing current at the low end of
  the span (I_M 26 pA), so the ring stops there; at reset codes the low end runs at 1.57 MHz,
  too slow for the transfer bench's hold, and the startup bench's first gate is never read.
  With the former bias the same crossing gave I_M 3.20 uA at code 127 and passed every bench.
- Cause: a constant-gm loop in strong inversion carries I_G in proportion to 1/(mu*R^2), and
  the subtraction of a flat share multiplies its relative spread by 1.55. Slow process raises
  1/mu and low resistors raise 1/R^2 together, so NREF reached 1.53 uA, 1.78 times its tt value
  and 2.1 times its value at ss_cold, while the sensing current, in proportion to 1/R_S, rose
  far less.
- Result: the bias change was withdrawn (the bias cell is back to the flat copy of IBIAS), and
  the row stands missed at 8.39 % FS. A further attempt needs an offset current whose spread
  over the resistor corner is no wider than the sensing current's (in proportion to 1/R at
  most) while it still rises about +4,600 ppm/C; the weak-inversion loop (n*U_T*ln K/R) has the
  first property and about half the slope.

A design review of the change (runs under build/, not kept) found more at the crossings of
process against the resistor corner, at 27 C and 1.8 V: the trim ran out of offset codes at
both, clamping at 127 with 20.1 % FS after trim at ff with resistors high, and at 0 with 15.7 %
FS at ss with resistors low, since both need about 3.9 uA of offset current where the loop gave
NREF 0.38 and 1.70 uA. At ss with resistors low and 70 C, MP2 was in triode at 1.71 V and NREF
rose 11.5 % from 1.71 to 1.89 V. On the tree with the schematic's R_S as four segments and the
noise band closed at 500 Hz (sense notes, bench notes), the change read 46.9 uV rms of noise at
tt and I_M at code 127 of 2.21, 2.16, 1.35 and 1.57 uA at tt, ss_cold, ss_hot and ff_hot. The
macro as it stands passes the trim at both crossings (corners notes, "The trim at the resistor
crossings"). A successor must therefore vary with the resistor corner no more than 1/R does and
keep its devices saturated at ss and 1.71 V.
