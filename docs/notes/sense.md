# sense: design notes, and what the stack bench showed

Cell: `xschem/sense.sch` (M_IS nfet_01v8 16/4, nf 4; R_S four res_high_po_0p69 segments of L 13 um
in series, as drawn, about 26.5 kohm).
V_G7 = 1.1 V, the macro's one design constant, is set in every deck.

## How R_S and V_G7 were set
- R_S was first 0.69 x 36 um (16 kohm, from a first guess of the sheet resistance): the span of
  I_S over 410 mV was 10 uA with I_S under 8 uA; 0.69 x 55 and then 0.69 x 52 um gave the
  architecture's start values (about 8 and 19 uA at the span's ends) within the stack budget.
- V_G7 was first 1.0 V: the trim then needed an offset current of only 1.2 uA at tt and a negative
  one at ss, since the trimmed pH 4 point sits at half the span's current. At 1.1 V it needs
  2.9 to 4.1 uA from ss to ff (sense alone, 27 C), which the pedestal plus the 7-bit array covers.
- Wider M_IS (W/L 16 and 32) was tried for the sense's convex bow: I_S still bowed -1.0 to -1.2 %
  (body effect: n falls as V_S rises), so M_IS stayed 16/4 and the bow was left to the ring and
  mirror (transfer 0.14 to 0.46 % FS at the four corners, sign-off run).
- The ring bench (docs/notes/ring.md) ran in parallel with this sizing, on ideal currents; the
  ring's in-situ behaviour with the starving mirror is in docs/notes/starve_mirror.md.

## Stack bench (`signoff sim signoff/phosc.toml stack --corner C`), final sizes

With R_S drawn in the schematic as the layout's four segments (below).

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| I_S at the span's ends (uA) | 7.29 / 17.76 | 6.06 / 15.63 | 6.66 / 15.76 | 8.96 / 20.57 | about 8 / 19 at tt |
| I_M, low end, offset 127 (uA) | 2.00 | 1.34 | 1.81 | 3.16 | at least 1 |
| I_R, top, offset 0, gain 63 (uA) | 11.2 | 9.2 | 9.3 | 13.7 | - |
| diode V_SG, top, offset 0 (V) | 0.636 | 0.745 | 0.633 | 0.511 | at most 0.9 at ss_cold |
| V_S of M_IS, top (V) | 0.472 | 0.460 | 0.480 | 0.485 | at most 0.47 at ss_cold |
| V_DS spare of M_IS, top (mV) | 489 | 320 | 382 | 659 | at least 100 |
| I_P (uA), I_U (nA) | 2.75, 20.1 | 2.61, 16.8 | 2.65, 17.4 | 2.89, 23.1 | I_U 20 to 40 nA |
| NREF (uA), VCAS (V) | 0.897, 1.055 | 0.852, 1.083 | 0.865, 1.115 | 0.943, 1.032 | - |

V_S at the top is over 0.47 V at tt, ss_hot and ff_hot (0.472 to 0.485 V); the budget is set at
ss_cold, where it holds, and the V_DS spare of M_IS is at least 314 mV everywhere. I_U at ss_cold
(16.8 nA) is under the plan's 20 to 40 nA; its step is 0.2 % FS at ss, inside the 0.5 % bound.

## The schematic's R_S was not the drawn one

- Symptom: the model bench, which reads the sensing current through the drawn core, found
  12.39 uA at V_G7 (tt) where the schematic's sense gave 13.02 uA (`signoff sim
  signoff/phosc.toml model --corner tt`: i_s_mid_ua against i_s_schematic_mid_ua). Figures from
  the schematic's sense (stack, noise) did not describe the drawn branch.
- Cause: the layout draws R_S as four L 13 segments in series, and the kit's res_high_po_0p69
  model puts a head resistance (about 0.4 kohm) on each, so four segments are about 5 % above one
  L 52 resistor. LVS merged the series segments into one L 52 device and matched.
- Fix: the schematic's R_S is the four L 13 segments (R_S1 to R_S4). LVS now matches device for
  device (171 devices, `signoff run signoff/phosc_core.toml`), and the stack bench's I_S at tt
  (7.29 and 17.76 uA at the span's ends) is the drawn core's (7.29 and 17.77 uA in the model
  bench). The stack table above is from these runs; noise rose to 30.4 uV rms with this and the
  noise bench's band fix (docs/notes/benches.md).

