# bias: design notes

Cell: `xschem/bias.sch` (ports VDD VSS IBIAS NREF). It is the only load on IBIAS (2 uA) and hands
out NREF, a 1 uA nfet reference line, to the offset DAC; 4 uA of supply in all. The starving
mirror's cascode bias VCAS is no longer made here: the mirror makes VCAS and VKEEP from copies of
I_R (starve_mirror: design notes), so bias lost MP3 and MN3 (1 uA) and its VCAS port. Runs: the
noise bench (`signoff sim signoff/phosc.toml noise --corner tt`). Layout: `layout/bias.tcl`
(Magic, `make layout`), picture `docs/layout_bias.png` (`layout/png.py`).

## Layout

The cell is 67.8 x 12.0 um (814 um2), origin at its lower left corner; every device is one
finger from the kit's generator (instances `bias_g1` to `bias_g9`), placed side by side and
wired by straight strips.

| row | devices, left to right (centre x, um) | diffusion y |
|---|---|---|
| nfet, gate contacts above | dummy 2/1 (1.19), MN0 2/20 (12.77), MN1 1/20 (33.85), MN2 1/20 (54.93), dummy 1/1 (66.51) | tops at 3.2 |
| pfet_01v8_lvt, gate contacts below, in an nwell from y 8.2 to the top edge | dummy 2/1 (3.19), MP1 2/20 (14.77), MP2 2/20 (35.85), dummy 2/1 (47.43) | bottoms at 8.8 |

- Sources are the left stripes, on m1 straight to the rails; drains the right stripes. The
  diodes (MN0, MN2, MP1) join their drain stripe to their gate contact on m1.
- Gates: one m1 bar joins MN0 and MN1 (IBIAS), another MP1 and MP2 (PB, labelled, no port).
- The channel between the rows holds two m1 tracks, each to a via and an m2 stub at the right
  edge: IBIAS at y 4.4, NREF at 6.0. Drains reach them on m2 risers from a via at the stripe's
  middle: MN0 to IBIAS, MP2 and MN2 to NREF, and MN1 to the PB bar. The pfet row sits 2 um
  right of the nfet row so that no riser meets another (MN1's drain at x 44.0, MP2's at 46.0).
- Taps: a ptap strip under the VSS rail and an ntap strip under the VDD rail, each one row of
  contacts, kept 0.2 and 0.3 um inside the ends so that no implant or well passes the
  cell's edges: nothing lies left of x 0, right of x 67.8, below y 0 or above y 12.0.

Matching: the devices of each row share one orientation, one diffusion level at the gate
side and one 0.5 um spacing, and each row ends in a dummy as wide as its neighbour (L 1)
with gate, source and drain on the row's rail. The mirrors are side by side, not
interdigitated: the ratios are set by widths of single fingers (MN0 2 against MN1 1; MP1 and
MP2 equal), and their spread is the kit's per-device mismatch, the draw the schematic
already carries.

| port | layer | shape (x, y in um) | label at |
|---|---|---|---|
| VSS | m1 | rail 0 to 67.8, 0 to 0.6 | 33.90, 0.30 |
| VDD | m1 | rail 0 to 67.8, 11.4 to 12.0 | 33.90, 11.70 |
| IBIAS | m2 | stub 67.14 to 67.8, 4.24 to 4.56 | 67.70, 4.40 |
| NREF | m2 | stub 67.14 to 67.8, 5.84 to 6.16 | 67.70, 6.00 |

| check | command | result |
|---|---|---|
| Magic DRC, full rules | `make layout` | `bias: DRC errors 0` |
| LVS | `signoff extract signoff/phosc.toml bias` | circuits match uniquely; the four dummies stay in the extraction as devices with all pins on one rail |

Extracted wiring (the same extraction, `build/extracted/bias.spice`): IBIAS 13.9 fF to VSS, PB
9.4 fF to VDD, the largest coupling between signal nets 1.9 fF (IBIAS to NREF).

## 1. The reference chain's 1/f noise dominated the noise row
- Symptom: the first noise run gave 88 uV rms (limit 60); MN0, MN1, MN2 of bias and MN_R of
  offset_dac each gave 30 to 44 uV rms.
- Cause: the offset DAC's current (pedestal plus O*I_U, about 3.4 uA) is copied from IBIAS
  through this chain, so the chain's current noise enters I_M directly and is referred to V_SG
  by n*R_S. The devices were 2/4 and 4/4: small gates, low V_OV.
- Fix: the chain's nfets at L = 20 um (the longest the kit's models bin) and the pfets at 2/20:
  noise row 26 uV rms at tt. A first try at L = 32 um stopped ngspice ("could not find a valid
  modelname"): the kit's nfet_01v8 and pfet_01v8_lvt models end at L = 20 um.

## 2. The trimmed mid-scale count drifts 8.4 % FS over 0 to 70 C
- Symptom: `signoff sim signoff/phosc.toml drift --corner tt` reads 8.39 % FS (stretch row, at
  most 3): the pH 7 count rises about 0.2 % FS per kelvin after the trim at 27 C.
- Cause: NREF, and with it the offset DAC's I_P and I_U, is a flat copy of IBIAS, while the
  sensing current and the ring's K_R rise with temperature (docs/notes/drift.md).
- Fix: none kept. A constant-gm loop less a flat share of IBIAS met the row at tt (0.36 % FS)
  and stopped the ring at slow process with resistors low; it was withdrawn (drift notes,
  attempt 1).


## 3. VCAS from a fixed current could not hold the mirror's stack over the corners
- Symptom: cascode_margin missed at every corner (starve_mirror: design notes, item 5).
- Cause: VCAS came from an nfet diode (0.42/12) at a fixed 1 uA copy of IBIAS: it followed
  neither I_R nor the bottoms' V_DSAT, and was highest at ss_cold, where the stack has least room.
- Fix: VCAS is made inside the starving mirror from a copy of I_R; MP3, MN3 and the VCAS port
  left bias (1 uA less supply).
