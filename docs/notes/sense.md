# sense: design notes, and what the stack bench showed

Cell: `xschem/sense.sch` (M_IS nfet_01v8 16/4, nf 4; R_S res_high_po_0p69, L 52 um, about 25 kohm).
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

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| I_S at the span's ends (uA) | 7.64 / 18.71 | 6.36 / 16.47 | 6.97 / 16.58 | 9.39 / 21.64 | about 8 / 19 at tt |
| I_M, low end, offset 127 (uA) | 2.35 | 1.64 | 2.12 | 3.58 | at least 1 |
| I_R, top, offset 0, gain 63 (uA) | 11.9 | 9.8 | 9.9 | 14.5 | - |
| diode V_SG, top, offset 0 (V) | 0.643 | 0.751 | 0.640 | 0.519 | at most 0.9 at ss_cold |
| V_S of M_IS, top (V) | 0.468 | 0.456 | 0.476 | 0.480 | at most 0.47 at ss_cold |
| V_DS spare of M_IS, top (mV) | 482 | 314 | 375 | 651 | at least 100 |
| I_P (uA), I_U (nA) | 2.75, 20.1 | 2.61, 16.8 | 2.65, 17.4 | 2.89, 23.1 | I_U 20 to 40 nA |
| NREF (uA), VCAS (V) | 0.897, 1.055 | 0.852, 1.083 | 0.865, 1.115 | 0.943, 1.032 | - |

V_S at the top is over 0.47 V at tt, ss_hot and ff_hot (0.468 to 0.480 V); the budget is set at
ss_cold, where it holds, and the V_DS spare of M_IS is at least 314 mV everywhere. I_U at ss_cold
(16.8 nA) is under the plan's 20 to 40 nA; its step is 0.2 % FS at ss, inside the 0.5 % bound.
