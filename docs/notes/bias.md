# bias: design notes

Cell: `xschem/bias.sch`. Runs: the noise bench (`signoff sim signoff/phosc.toml noise --corner tt`)
and the stack bench. Layout: `layout/bias.tcl` (Magic, `make layout`), picture `docs/layout_bias.png` (`layout/png.py`, cropped to the cell).

## Layout

The cell is 80.8 x 12.0 um (970 um2), origin at its lower left corner; every device is one
finger from the kit's generator (instances `bias_g1` to `bias_g11`), placed side by side and
wired by straight strips.

| row | devices, left to right (centre x, um) | diffusion y |
|---|---|---|
| nfet, gate contacts above | dummy 2/1 (1.19), MN0 2/20 (12.77), MN1 1/20 (33.85), MN2 1/20 (54.93), MN3 0.42/12 (72.01), dummy 0.42/1 (79.59) | tops at 3.2 |
| pfet_01v8_lvt, gate contacts below, in an nwell from y 8.2 to the top edge | dummy 2/1 (3.19), MP1 2/20 (14.77), MP2 2/20 (35.85), MP3 2/20 (56.93), dummy 2/1 (68.51) | bottoms at 8.8 |

- Sources are the left stripes, on m1 straight to the rails; drains the right stripes. The
  diodes (MN0, MN2, MN3, MP1) join their drain stripe to their gate contact on m1.
- Gates: one m1 bar joins MN0 and MN1 (IBIAS), another MP1 to MP3 (PB, labelled, no port).
- The channel between the rows holds three m1 tracks, each to a via and an m2 stub at the
  right edge: IBIAS at y 4.4, NREF at 6.0, VCAS at 7.6. Drains reach them on m2 risers from
  a via at the stripe's middle: MN0 to IBIAS, MP2 and MN2 to NREF, MP3 and MN3 to VCAS, and
  MN1 to the PB bar. The pfet row sits 2 um right of the nfet row so that no riser meets
  another (MN1's drain at x 44.0, MP2's at 46.0).
- Taps: a ptap strip under the VSS rail and an ntap strip under the VDD rail, each one row of
  contacts, kept 0.2 and 0.3 um inside the ends so that no implant or well passes the
  cell's edges: nothing lies left of x 0, right of x 80.8, below y 0 or above y 12.0.

Matching: the devices of each row share one orientation, one diffusion level at the gate
side and one 0.5 um spacing, and each row ends in a dummy as wide as its neighbour (L 1)
with gate, source and drain on the row's rail. The mirrors are side by side, not
interdigitated: the ratios are set by widths of single fingers (MN0 2 against MN1 1; MP1 to
MP3 equal), and their spread is the kit's per-device mismatch, the draw the schematic
already carries.

| port | layer | shape (x, y in um) | label at |
|---|---|---|---|
| VSS | m1 | rail 0 to 80.8, 0 to 0.6 | 40.40, 0.30 |
| VDD | m1 | rail 0 to 80.8, 11.4 to 12.0 | 40.40, 11.70 |
| IBIAS | m2 | stub 80.14 to 80.8, 4.24 to 4.56 | 80.70, 4.40 |
| NREF | m2 | stub 80.14 to 80.8, 5.84 to 6.16 | 80.70, 6.00 |
| VCAS | m2 | stub 80.14 to 80.8, 7.44 to 7.76 | 80.70, 7.60 |

| check | command | result |
|---|---|---|
| Magic DRC, full rules | `make layout` | `bias: DRC errors 0` |
| DRC, the kit's KLayout deck and Magic's full rules | `signoff run build/scratch/bias.toml --only drc` | PASS (antenna and density rules not run) |
| LVS | `signoff extract build/scratch/bias.toml bias` (scratch configuration, kind analog, the four corners of `signoff/phosc_core.toml`) | match, exit 0; the four dummies stay in the extraction as devices with all pins on one rail |
| stack bench on the layout | `signoff sim signoff/phosc.toml stack --corner tt` | nref_ua 0.89694, vcas_v 1.0544 |
| the same on the schematic | the same with `--schematic` | nref_ua 0.8973, vcas_v 1.0547 |

Extracted wiring (the same extraction): IBIAS 14.4 fF to VSS, PB 13.9 fF to VDD, the largest
coupling between signal nets 2.2 fF (IBIAS to NREF). The other three corners were not run on
the layout.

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

