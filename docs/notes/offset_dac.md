# offset_dac: design notes

Cell: `xschem/offset_dac.sch`, drawn by `layout/offset_dac.tcl` (`make layout`). Runs: the stack
bench (`signoff sim signoff/phosc.toml stack --corner C`) and the step row
(`signoff sim signoff/phosc.toml offset_step --corner C`).

## Drawing

Cell `offset_dac`, 84.7 x 59.9 um (5,070 um2; GDS box x 0 to 84.7, y -0.125 to 59.735, the
bottom 0.125 um being the VSS tap's implant). Generated device cells `ofs_g1` .. `ofs_g6`.
DRC 0 (Magic, full style, counted in batch by the script); LVS matches the schematic
(`signoff extract build/ofs_lvs.toml offset_dac` with a scratch analog configuration: "Circuits
match uniquely"; MR's 45 and MP's 137 fingers are drawn as units and merged by netgen).

Floorplan, bottom to top: the VSS rail and p-tap along the bottom edge; the code switches, one
column of MIN, MS, MU, MIP a bit, bit k under array column 7-k; the n-tap ring; the array; the
ring's top tap, which is the VDD rail along the top edge. MN_R (1/20) stands upright right of the
n-well with its p-tap strip along the right edge, drain at its bottom end to PREF, source at its
top end to the strip, gate contacts on both sides (NREF from the right one).

Array: 9 columns x 47 rows of pfet_01v8_lvt 0.5/8, the outer ring dummies (gate, source and
drain on VDD); inside, 7 x 45 places: MO0 (1, the centre), MO1 (2, in the centre row), MO2 to
MO6 (4 to 64), MR (45 units), MP (137 units) and 6 spare dummies. The map (`ofs_map` in the script)
is point-symmetric about the centre unit for every group MO0..MO6 and for MP together with MR;
MR alone has 44 of its 45 units in mirror pairs and one (map line 24 from the top, column 5,
both from 0) mirrored by an MP unit, since 45 is odd and the centre holds MO0. Each group was spread over
the array by a greedy farthest-point choice, capped so that small groups stay near the centre.
Rows pair up on a shared poly contact (one gate net a pair); two n-tap rows inside the array,
before rows 15 and 32, keep every p-diffusion within 15 um of a tap (LU.3). Each inner column
carries ten metal2 lines (VDD, the gate lines of groups 6 to 0, PREF, D); nine metal3 buses
across the lowest rows tie the columns' lines of one net together.

| Port | Layer | Box (um, cell coordinates) | Edge |
|------|-------|----------------------------|------|
| VDD | metal1 | x 0 to 84.7, y 59.08 to 59.735 | top, full width |
| VSS | metal1 | x 0 to 84.7, y 0.05 to 0.45 | bottom, full width |
| NREF | metal2 | x 84.1 to 84.7, y 20.36 to 20.66 | right |
| D | metal3 | x 84.1 to 84.7, y 8.95 to 9.31 | right |
| O[6] | metal2 | x 9.05 to 9.35, y 0 to 0.3 | bottom |
| O[5] | metal2 | x 18.60 to 18.90, y 0 to 0.3 | bottom |
| O[4] | metal2 | x 28.15 to 28.45, y 0 to 0.3 | bottom |
| O[3] | metal2 | x 37.70 to 38.00, y 0 to 0.3 | bottom |
| O[2] | metal2 | x 47.25 to 47.55, y 0 to 0.3 | bottom |
| O[1] | metal2 | x 56.80 to 57.10, y 0 to 0.3 | bottom |
| O[0] | metal2 | x 66.35 to 66.65, y 0 to 0.3 | bottom |

The decks simulate the merged extraction, `build/layout/offset_dac_merged.spice` (39 instances;
each group, MR, MP and the dummies one instance with M units). A merged group takes one mismatch
draw with the kit's spread divided by its units (layout/netlist.py), not one draw a unit.

## Step row (R29)

`benches/offset_step.sp`: bias and offset_dac, IBIAS 2 uA from VDD, D held at vdd - 0.64 V (the
gain array's diode V_SG at the top of the span, 0.636 V in the stack bench at tt), the 128 codes
as one `op` each. LSB = (I(127) - I(0)) / 127; step_error_lsb is the worst |I(k+1) - I(k) - LSB|
/ LSB. Row offset_step: at most 0.5 LSB at every corner. About 5 s a corner.

| Corner | LSB (nA) | I(0) (uA) | I(127) (uA) | worst step from code | step_error_lsb |
|--------|----------|-----------|-------------|----------------------|----------------|
| tt | 20.08 | 2.751 | 5.300 | 95 | 0.0017 |
| ss_cold | 18.96 | 2.598 | 5.006 | 111 | 0.0015 |
| ss_hot | 19.33 | 2.649 | 5.104 | 63 | 0.0019 |
| ff_hot | 21.09 | 2.904 | 5.583 | 111 | 0.0008 |

By `signoff sim signoff/phosc.toml offset_step --corner C`, on the drawn cell's merged extraction
(bias from its schematic then), with no mismatch samples: the figures show the steps'
dependence on V_DS and the switches, not the matching. In CI's sign-off run of 8df1343, bias
drawn too, the row read 0.0012 to 0.0018 LSB.

With mismatch the worst step is far larger. `make model` runs the model's block decks on 20
fixed-seed samples (`signoff sim signoff/phosc.toml model_blocks --corner tt --samples 20`, on a
fresh clone of dc763fa): the DAC's worst step error read 0.18 to 1.61 LSB (sigma 0.36),
so some dies exceed the row's 0.5 LSB. The row is held at the corners only, as the
specification's rows are, and the trim's error after mismatch (row trim_error_mismatch, at most
0.74 to 1.08 % FS in the runs of this design) stays far inside its 3 % FS. The units (0.5/8,
4 um2 of gate) are the cause; larger units would cost array area, and none were drawn.

The planted fault `offset_unit_length` (group 6 at L=4 in the schematic and the drawing together)
builds with `make netlist layout`, matches in LVS, and fails the row: 48.0 LSB at tt (LSB
32.4 nA, the worst step from code 63), 46.0 at ss_cold and 48.0 at ff_hot (ss_hot not run). Fault runs `offset_unit_length` (model_agreement) and
`offset_unit_length_step` (offset_step) in signoff/phosc.toml.
With the drawn cell, `signoff sim signoff/phosc.toml model --corner tt` gives model_agreement
0.37 % FS (met, at most 1) and dac_step_error_lsb 0.0016; with the fault applied (patch,
`make netlist rtl layout`), 7.81 % FS (missed) and dac_step_error_lsb 40.2. The kit's KLayout deck
(`sky130A_mr.drc`, feol, beol and offgrid, one thread) reports no item on offset_dac.gds.

## 1. The pedestal's fingers fell outside the kit's model bins
- Symptom: under signoff, the stack bench stopped with "could not find a valid modelname" on MP
  (W = 77.7, nf = 185), although the same netlist ran in a plain ngspice deck.
- Cause: W/nf was 0.42 um, the lower edge of a width bin; signoff runs ngspice with
  `ngbehavior=hsa`, which computes W/nf a hair under 0.42.
- Fix: units and fingers 0.5 um wide, inside the bin.

## 2. Multi-finger devices did not carry the current of as many units (plain ngspice)
- Symptom: in plain ngspice a 60-finger pfet carried half the current of 60 single units at the
  same bias, so the pedestal and I_U came out half of their design.
- Cause: the plain runs lacked the start-up file that signoff uses (`ngbehavior=hsa`); with it, a
  finger carries what a unit does. Every design run since uses signoff's start-up file
  (`build/spice/.spiceinit` by hand; the former `benches/run_deck.py` wrote the same).
- Fix: sizes set again under hsa: MR 45 fingers (I_U = 20 nA at tt), MP 107 fingers (I_P = 2.15 uA).

## 3. 127 unit instances made every deck of the macro slower
- Symptom: single runs of the macro's benches took 240 to 670 s each on the extracted core, which
  put the sign-off run, by that estimate, over its 30-minute budget; 127 of the 632 devices of the
  netlist were the offset array's units, one instance each.
- Cause: each unit instance is evaluated on its own at every time point, whether on or off.
- First fix, since undone: group k as one instance of mult 2^k units. The stack bench at tt
  (`signoff sim signoff/phosc.toml stack --corner tt`) read the same I_U (20.06 nA) and I_P
  (2.75 uA), and with `.option klu` in the transient decks the count bench at ss_hot took 364 s
  against 668 s (`signoff sim signoff/phosc.toml count --corner ss_hot`, two runs on a shared
  machine, so the times are rough), with the same counts (78, 183, 287).
- Fix: the array stays one instance a unit, as the gain array's schematic is, so that each unit
  draws its own mismatch; the design review refuses arrays built with mult. The time was won where
  most of it went, in the drawn core's netlist, whose 450 devices the merged extraction brings to
  61 (docs/notes/layout.md). CI then took the time given in the README.

## 4. Metal2 under MN_R's two vias too narrow (drawing)
- Symptom: the first run of `layout/offset_dac.tcl` gave "offset_dac: DRC errors 8", all
  "Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4)", at MN_R's drain and gate vias.
- Cause: each via1 (0.26) sat at the end of a 0.3 um metal2 strip, leaving 0.02 um on both
  sides across the strip and on the strip's end side; the array's vias sit on long lines instead.
- Fix: a 0.32 um metal2 pad under each of the two vias; DRC 0.

