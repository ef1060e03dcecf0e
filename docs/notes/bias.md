# bias: design notes

Cell: `xschem/bias.sch`. Runs: the noise bench (`signoff sim signoff/phosc.toml noise --corner tt`)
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

## 2. The trimmed mid-scale count drifts 8.4 % FS over 0 to 70 C
- Symptom: `signoff sim signoff/phosc.toml drift --corner tt` reads 8.39 % FS (stretch row, at
  most 3): the pH 7 count rises about 0.2 % FS per kelvin after the trim at 27 C.
- Cause: NREF, and with it the offset DAC's I_P and I_U, is a flat copy of IBIAS, while the
  sensing current and the ring's K_R rise with temperature (docs/notes/drift.md).
- Fix: none kept. A constant-gm loop less a flat share of IBIAS met the row at tt (0.36 % FS)
  and stopped the ring at slow process with resistors low; it was withdrawn (drift notes,
  attempt 1).

