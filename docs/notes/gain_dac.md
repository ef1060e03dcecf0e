# gain_dac: design notes

Cell: `xschem/gain_dac.sch`. Runs: the trim bench (`signoff sim signoff/phosc.toml trim --corner C
--samples 0`, at 27 C and 1.8 V) and the stack bench.

## 1. The fast die needed gain code 0
- Symptom: with the diode at 152 unit-wide fingers (G(42) = 0.66), the trim bench at ff_hot
  (27 C, 1.8 V) ended at gain code 0 and offset 124, outside codes 3 to 60 and 8 to 119; tt ended
  at gain 22, ss_cold at 50.
- Cause: the span at reset codes spreads by 1.82 from ss to ff (res_high_po and MIM corners move
  together), and G(42) was 7 % too high, so the whole range sat high.
- Fix: diode of 162 fingers (G(42) = 0.62): gain codes 56 (ss_cold), 27 (tt), 4 (ff_hot); with
  the pedestal raised (offset_dac), offset codes 35, 66, 96. Codes 3 to 60 cover a ratio of 1.93
  against the 1.82 needed, so the margin at both ends is a few codes: rows trim_gain_code and
  trim_offset_code guard it.

## 2. A multi-finger diode against unit instances
- The diode MD is one device of unit-wide fingers, the 58 fixed and 63 switched outputs separate
  unit instances. Under signoff's start-up file (ngbehavior=hsa) a finger carries what a unit
  carries (checked with a 60-finger device against 60 units); see docs/notes/offset_dac.md for the
  plain-ngspice runs where it did not.

## Layout
Cell `gain_dac`, drawn by the proc `gain_array` in `layout/gain_array.tcl`, which
`layout/core.tcl` sources before it places the cell. Size 81.50 x 70.19 um (5,730 um2).

- Units: the diode's 162 fingers and the 58 fixed and 63 switched outputs are 283 separate
  pfet_01v8_lvt 0.84/8 units from the kit's generator, in a 7 x 41 array inside a ring of
  dummy units (9 x 43 sites). The map in the script alternates diode and output units along
  the rows and is point-symmetric about the centre unit, group 0's only unit, so the centroids
  of the diode, the fixed units and each group lie at the array's centre. Every unit has the
  source on the same side.
- Dummies: the ring and four spare corner sites, 104 units with gate, drain and source on VDD.
  The LVS drops them as shorted devices.
- Rows: outside the centre row, two rows share one poly contact (2.79 um a pair, against
  3.33 um with a contact on each unit), so both units of a pair take one gate net; the script
  stops with an error if the map gives a pair two gates. Group 1's two units sit in the
  centre row, which is not paired.
- Wiring: nine vertical metal2 lines over each column (VDD, PG[5:0], D, OUT). Each unit reaches
  them through the same metal1 stubs: source to VDD, drain to D or OUT, gate strip to its gate
  line. Metal3 buses over the two lowest pairs join the columns' lines; a metal3 strap on top
  joins the VDD lines.
- Wells: one n-well for the array and the switch pfets, tied to VDD by an n-tap ring and two
  n-tap rows; a p-tap rail along the bottom is VSS.
- Switches: for bit k, MIP, MU, MS and MIN stand in a column under array column 6-k, on that
  column's PG[k] and D lines; G[k] leaves on metal2 at the bottom edge.

| port | layer | label box, x (um) | label box, y (um) |
|---|---|---|---|
| VDD | metal3 | 80.90 to 81.50 (strap over the full width) | 68.285 to 70.185 |
| VSS | metal1 | 80.90 to 81.50 (rail over the full width) | 0.05 to 0.45 |
| D | metal3 | 80.90 to 81.50 | 10.82 to 11.18 |
| OUT | metal3 | 80.90 to 81.50 | 9.46 to 9.82 |
| G[5], G[4], G[3] | metal2 | centres 9.20, 18.75, 28.30, 0.3 wide | 0 to 0.3 |
| G[2], G[1], G[0] | metal2 | centres 37.85, 47.40, 56.95, 0.3 wide | 0 to 0.3 |

The cell was checked alone with a scratch configuration of kind analog (the lock's four
corners, cell `gain_dac` with the GDS of `gain_array` and `build/xschem/gain_dac.spice`).

| check | run | result |
|---|---|---|
| Magic DRC | `drc style drc(full); drc check; drc catchup; drc list count total` | 0 |
| KLayout DRC, LVS | `signoff run CONFIG --only drc,lvs` | pass, pass; area 5,730.3 um2 |
| LVS against a wrong group | one pair of group 5 moved to group 4 in the map | fails: XMG4 W 15.12 against 13.44, XMG5 W 25.2 against 26.88 |

### Units more than 15 um from a tap
- Symptom: Magic's full rules gave 312 errors "P-diff distance to N-tap must be < 15.0um (LU.3)"
  in the middle of the array, which had taps only in the ring around it.
- Cause: the array is about 70 um tall, so its middle rows lay more than 15 um from the ring.
- Fix: two n-tap rows across the array, symmetric about the centre row, each in a row gap
  0.8 um wider.

### Area above the 0.006 mm2 target
- Symptom: the first cut, with a poly contact on every unit, measured 82.2 x 82.0 um (6,739 um2).
- Cause: the contact and the poly space set a row pitch of 1.665 um for a 0.84 um wide unit.
- Fix: rows share the poly contact in pairs; the cell became 81.5 x 70.2 um (5,730 um2).
