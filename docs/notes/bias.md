# bias: design notes

Cell: `xschem/bias.sch`. Runs: the noise bench (`signoff sim signoff/phosc.toml noise --corner tt`), the drift bench
and the stack bench.

## 1. The reference chain's 1/f noise dominated the noise row
- Symptom: the first noise run gave 88 uV rms (limit 60); MN0, MN1, MN2 of bias and MN_R of
  offset_dac each gave 30 to 44 uV rms.
- Cause: the offset DAC's current (pedestal plus O*I_U, about 3.4 uA) is copied from IBIAS
  through this chain, so the chain's current noise enters I_M directly and is referred to V_SG
  by n*R_S. The devices were 2/4 and 4/4: small gates, low V_OV.
- Fix: the chain's nfets at L = 20 um (the longest the kit's models bin) and the pfets at 2/20:
  noise row 26 uV rms at tt. A first try at L = 32 um stopped ngspice ("could not find a valid
  modelname"): the kit's nfet_01v8 and pfet_01v8_lvt models end at L = 20 um.

## 2. The trimmed mid-scale count drifted 8.4 % FS over 0 to 70 C
- Symptom: `signoff sim signoff/phosc.toml drift --corner tt` read 8.39 % FS (stretch row, at most
  3): the pH 7 count rose about 0.2 % FS per kelvin after the trim at 27 C.
- Cause: NREF, and with it the offset DAC's I_P and I_U, was a flat copy of IBIAS, while the
  sensing current and the ring's K_R rise with temperature (docs/notes/drift.md).
- Fix: NREF is twice the current of a constant-gm loop in strong inversion (about +3,000 ppm/C)
  less a flat 0.47 uA from IBIAS, so it rises about +4,500 ppm/C: drift 0.36 % FS, every trim,
  transfer, supply, startup and noise row kept (noise 44.2 uV rms against 29.2 before).

## 3. A narrow copy of IBIAS ran three times high at ss
- Symptom: with the flat share taken by one 0.42/20 nfet, the trim bench at ss_cold (27 C,
  1.8 V) stopped in pass 2 with "Timestep too small" at 2.4 ns.
- Cause: at ss that copy carried 1.24 uA (0.41 uA at tt), all of MP2's current, so the operating
  point left NREF at 0.30 V and the offset DAC off.
- Fix: two 1/20 devices in series, as wide as MN1; NREF is 0.70 uA at ss_cold.
