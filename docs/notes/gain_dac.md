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
