# offset_dac: design notes

Cell: `xschem/offset_dac.sch`, drawn by `layout/offset_dac.tcl` (`make layout`), simulated from its
merged extraction `build/layout/offset_dac_merged.spice`. Ports VDD VSS NREF D O[6] .. O[0]. Rows:
`offset_step` (every corner) and `offset_step_mismatch` (20 fixed-seed samples at tt), both from
`benches/offset_step.sp`; the stack bench gives I_P and I_U in the running front end.

## Design

The DAC sources a pedestal I_P plus O*I_U into D (I_M = I_S - I_P - O*I_U), O the binary code on
O[6:0]. MN_R copies NREF (0.9 uA) into the pfet diode MR; MP and the units mirror MR's gate PREF.
The four upper bits switch fifteen unary elements of 8 units (U1 .. U15) through a 4-to-15
thermometer decoder, the three lower bits binary groups of 1, 2 and 4 units (B0 .. B2): a major
step (code 8k+7 to 8k+8) turns one element on and the 7 binary units off, so its error is the
spread of 15 units, not of 127.

| Devices | Size | Count | Reason |
|---|---|---|---|
| units (MT1..MT15, MB0..MB2) | pfet_01v8_lvt 0.9/16 | 127 | 14.4 um2 of gate: current sigma 3.0 % at 20 nA (0.9/12 gave 3.7 %, 0.5/8 5.6 %), so a major step's sigma is about 0.12 LSB; W 0.9 inside one width bin (1.0 is a bin edge) |
| MR | pfet_01v8_lvt 4.59/4.5 | 3 fingers | with the units' W/L sets I_U = 20.08 nA at tt, as before |
| MP | pfet_01v8_lvt 4.66/4.5 | 9 fingers | MP/MR sets I_P = 2.749 uA at tt, as before, so the trim's codes at tt stay |
| MN_R | nfet_01v8 1/20 | 1 | a 1:1 copy of bias's NREF diode; long L for low 1/f noise |
| decoder gates, code inverters, MS, MU | nfet_01v8, pfet_01v8 0.42/0.15 | 194 | minimum size: static code levels, no speed needed, none carries current into D |
| dummies (drawing only) | 0.9/16 and 0.9/1 | 13 and 70 | a row of units above and below the array, a short unit at each row's ends; gate, source and drain on VDD |

Each MR and MP finger is its own instance in the schematic, as each unit is: the drawing extracts
fingers as parallel devices, and a multi-finger instance simulates apart from them at the corners
(failure 2).

Decoder (static CMOS, in the cell): B0N, B1N, B3N = not O[3], O[4], O[6]; U1 = b1+b0 =
NAND(B1N, B0N), U3 = b1.b0 = NOR(B1N, B0N). Element j (k = j mod 8) has its own S gate,
SLj = not(b2b1b0 >= k): NOR(O[5], U1 | O[4] | U3) for k = 1..3, not O[5] for k = 4,
NAND(O[5], U1 | O[4] | U3) for k = 5..7; then Tj = NAND(B3N, SLj) for j < 8, T8 = O[6],
Tj = NOR(B3N, SLj) for j > 8, so element j is on while O[6:3] >= j. Each element and binary group
has the switch of before: an inverter of its on-signal, MS (pfet pass, PREF to the element's gate
line, gate the inverted signal) and MU (pfet pull-up to VDD, gate the on-signal).

### Drawing

82.00 x 62.79 um (5,149 um2 inside the rails; the GDS box, with the taps' implant, is 82.25 x 62.92
um). DRC 0 (Magic, full style, counted in batch by the script; the kit's KLayout deck
`sky130A_mr.drc` with feol, beol and offgrid on one thread reports no item); LVS matches
(`signoff extract signoff/phosc_core.toml offset_dac`; the macro too,
`signoff extract signoff/phosc_analog.toml phosc_analog`).

![offset_dac layout](../layout_offset_dac.png)

- Array: 4 columns x 33 rows of units inside a row of dummy units above and below and a short
  dummy at each end of every row, in one n-well with an n-tap ring and two tap rows. Rows pair on a
  shared gate contact; the centre row (17) is single. Element Uj lies in columns 0 and 3 (j odd) or
  1 and 2 (j even): 2 pairs in pair slots s and s+8 of the first column and their point
  reflections in the other, s from the order 0 4 2 6 1 5 3 7, so every element's centroid is the
  array's centre and its units are spread over the height. B2 takes slot 7 of column 1 and slot 8
  of column 2, B1 the centre row of columns 0 and 3, B0 that of column 1 (half a column from the
  centre); five places are spares wired as dummies (`place_net` in the script).
- Each column carries metal2 lines VDD, nine gate lines, PREF and D; each gate net's metal3 bus
  leaves the array at the height of its element's decoder row.
- MR (3 fingers) and MP (9) in one row over the array, gates on a PREF strip below them, sources up
  to the VDD rail, MP's drains on a metal2 line that meets the columns' D lines.
- MN_R along the bottom under columns 0 and 1: source to the VSS rail, drain to column 1's PREF
  line, gate up on metal2 right of column 0 and across on metal3 to NREF.
- Decoder column at the right: 23 rows of 2.48 um, alternately flipped: element rows T1 T9 T2 T10
  .. T7 T15 (S gate, T gate, inverter, MS/MU), T8 and B0 .. B2 (inverter, MS/MU), then the
  predecoder (B3N, B1N, B0N, U3, U1); metal2 lines b2 (O[5]), B3N, b1 (O[4]), U1, U3, PREF and
  O[3], O[6], O[0..2] run through it; a VSS spine on its right edge.

| Port | Layer | Place (um, cell coordinates) | Edge |
|------|-------|------------------------------|------|
| VDD | metal1 | x 0 to 82.00, y 62.19 to 62.79 | top, full width |
| VSS | metal1 | x 0 to 82.00, y 0 to 0.60 | bottom, full width |
| NREF | metal3 | y 20.24 to 20.54, to x 82.00 | right |
| D | metal3 | y 10.32 to 10.62, to x 82.00 | right |
| O[5], O[4], O[3], O[6], O[0], O[1], O[2] | metal2, 0.2 wide | x 73.665, 75.70, 78.60, 79.20, 79.80, 80.40, 81.00; from y 0 | bottom |

In the macro (`make layout`) the cell sits at 142.31, 1.00; the macro is 234.27 x 133.43 um
(31,259 um2), DRC 0, LVS matching.

Simulation netlist: the extraction merges parallel devices of one size (layout/extract.tcl), so each
unary element becomes one instance of m=8, B2 of m=4, MR of m=3, MP of m=9; layout/netlist.py gives
the kit's mult the same count, and the kit divides its mismatch by sqrt(l w mult): one draw a
group, with the spread of the sum of its units. The schematic draws each unit apart; both give a
step the same spread, not the same samples.

## Figures

`signoff sim signoff/phosc.toml offset_step --corner C --samples 0` (the row offset_step) and
`signoff sim signoff/phosc.toml stack --corner C`, on the drawn cell; LSB = (I(127) - I(0)) / 127.

| Corner | LSB (nA) | I(0) (uA) | I(127) (uA) | step_error_lsb | stack: I_P (uA), I_U (nA) | before: LSB, I(0) |
|--------|----------|-----------|-------------|----------------|------------------|---|
| tt | 20.08 | 2.7487 | 5.2989 | 0.00098 | 2.7483, 20.056 | 20.068, 2.7496 |
| ss_cold | 17.143 | 2.5892 | 4.7665 | 0.00096 | 2.6006, 17.152 | 18.96, 2.598 |
| ss_hot | 18.492 | 2.6471 | 4.9956 | 0.00097 | 2.6465, 18.472 | 19.33, 2.649 |
| ff_hot | 22.93 | 2.8982 | 5.8103 | 0.00045 | 2.8842, 22.855 | 21.09, 2.904 |

The "before" column is the cell this one replaces (its tt figures from the same commands at tt on
dc89032; the corners from this note's former table). At tt I_U and I_P stay within 0.1 %. At the
corners the pedestal stays within 0.4 %, but the LSB moves 9.6 % low at ss_cold and 8.7 % high at
ff_hot: MR's fingers (W 4.59) sit in another width bin of the kit than the units (W 0.9), and the
bins' thresholds do not move together over process and temperature (failure 3).

Row offset_step_mismatch, `signoff sim signoff/phosc.toml offset_step --corner tt` (20 fixed-seed
samples): worst step error 0.131 to 0.340 LSB (met, at most 0.5; the worst, sample 14, at code 111
to 112, a major step), least step 0.660 to 0.963 LSB, so no step goes backwards. On the schematic
(`--schematic`, every unit its own draw, so other draws from the same seeds) the
worst step error reads 0.134 to 0.315 LSB and the least step 0.719 to 0.960 LSB.

R55's check on a draw the rows never use: `signoff sim signoff/phosc.toml offset_step --corner tt --samples 40 -j 2
--out build/ofs40`, seeds 1 to 40: samples 1 to 20 repeat the row's figures exactly; samples 21 to
40, read from their own run logs, give a worst step error of 0.151 to 0.478 LSB (the worst, sample
29, at code 7 to 8, a major step) and a least step of 0.522 to 0.976 LSB. Over all 40 the worst
step errors average 0.225 LSB with a spread of 0.066. The bound holds on that draw too, but with
0.02 LSB to spare on its worst sample: larger units would widen the margin at some 300 um2 a
millimetre of unit length, past the 5,500 um2 budget.

Planted fault `offset_unit_length` (tests/faults/offset_unit_length.patch): element U8's 8 units at
L=4 in the schematic and the drawing together. It applies to a copy of the tree
(`patch -p1 --dry-run`), builds with `make netlist rtl layout` (DRC 0, LVS matching), and turns the
DAC law into I_P + O*I_U plus a jump of about 24 LSB from code 64 up (each of U8's units carries
about four times I_U): `signoff sim signoff/phosc.toml offset_step --corner tt --samples 0` on the faulted
copy reads step_error_lsb 23.9 (LSB 24.79 nA, the worst step from code 63), against 0.5: the row
offset_step fails. `signoff sim signoff/phosc.toml model --corner tt --samples 0` on it reads
model_agreement 3.15 % FS (at most 1: fails; the model's linear fit gives I_P 2.599 uA, I_U 26.99
nA, a law error of 10.9 LSB and a step error of 21.8 LSB), against 0.51 % FS on the clean tree
(fit I_P 2.7435 uA, I_U 20.03 nA, law error 0.015 LSB). Fault runs `offset_unit_length`
(model_agreement) and `offset_unit_length_step` (offset_step) in signoff/phosc.toml.

## Failures

### 1. The worst step reached 1.61 LSB under mismatch
- Symptom: the model's block decks on 20 fixed-seed samples read the DAC's worst step error at 0.18
  to 1.61 LSB, above the 0.5 LSB that offset_step holds without mismatch; a step over 1 LSB lets
  the trim step backwards (R42).
- Cause: binary groups of 0.5/8 lvt units (4 um2, current sigma 5.6 %): the major step at code 63
  to 64 switches all 127 units, sigma about 0.7 LSB; placement was not the cause (every group's
  centroid was the array's).
- Fix: the design above: four unary bits of 8 units and three binary, units of 14.4 um2 (sigma
  3.0 %), so a major step switches 15 units (sigma about 0.12 LSB, R55); row
  offset_step_mismatch holds it on 20 samples.

### 2. A multi-finger instance simulated apart from its drawing
- Symptom: with MR drawn as one instance of nf fingers, a scratch deck against single units
  (`signoff sim` on a scratch configuration under build/) gave I_U 7 % low at ss_cold and 6 % high
  at ff_hot even where MR's fingers had the units' own size.
- Cause: the kit's model treats an instance with nf > 1 otherwise than nf single fingers, and the
  merged extraction gives the drawn fingers as parallel single devices.
- Fix: every finger of MR and MP its own instance in the schematic, as the extraction has them.

### 3. MR's width bin does not track the units' over the corners
- Symptom: the LSB at ss_cold is 17.14 nA against 18.96 before, at ff_hot 22.93 against 21.09,
  with I_P unchanged.
- Cause: the units are 0.9 wide, MR's fingers 4.59 (another width bin of the kit, with its own
  threshold parameters). In a scratch deck (`signoff sim` on a configuration under build/), 0.9/7.5
  fingers for MR tracked the units within 0.7 % over the four corners and 0.9/5 within 3.5 %, wide
  fingers in any bin only within 9 to 11 %; but MR and MP in 0.9 wide fingers take about a hundred
  fingers, by estimate some 600 to 1,200 um2 of drawing against the 350 um2 left under 5,500.
- Fix: none drawn. The trim absorbs a scale of I_U; its codes at ss_cold and ff_hot move toward
  mid-range (by estimate 35 to 39 and 93 to 86, CI's codes of 8df1343 scaled by
  the LSB), inside the row trim_offset_code's 8 to 119. The trim bench on this cell
  (`signoff sim signoff/phosc.toml trim --corner C --samples 0`) reads offset codes 61 (tt), 38
  (ss_cold) and 88 (ff_hot) against 60, 35 and 93 in CI's run of 8df1343, gain codes 34, 58 and 13
  as there, and trim_error 0.51, 0.32 and 0.33 % FS (at most 3).

### 4. MR's and MP's stripes floated (drawing)
- Symptom: the first LVS reported MR's and MP's sources and drains as nets of their own.
- Cause: the kit's generator with `viasrc 0 viadrn 0` draws the stripes in li only.
- Fix: mcon and metal1 over each stripe in the script.

### 5. NREF on metal3 along the bottom shorted in the macro
- Symptom: the macro's extraction lost one nfet and joined VSS to an nfet gate (the model bench
  refused `phosc_analog_merged.spice`).
- Cause: NREF left the cell on metal3 at y 0.25, where the macro stacks VSS up to metal5 at the
  column's edge.
- Fix: NREF rises on metal2 beside column 0 and leaves at 20.39 um, a VSS rail level of the decoder
  column.
