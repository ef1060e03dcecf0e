# phosc_analog (whole macro): bench notes

Runs: the transfer bench (`benches/transfer.sp`) at tt by `signoff sim signoff/phosc.toml transfer
--corner tt` and at every corner by `python3 benches/run_deck.py CORNER benches/transfer.sp`, a
script since replaced by `signoff sim`.

## 1. The transfer's points scattered by 1 %
- Symptom: the nine frequencies of the transfer at tt did not lie on a smooth curve: steps of
  1.65 to 2.44 MHz where neighbours were about 2 MHz.
- Cause: ngspice's default truncation-error control (trtol 7) at a 1 to 2 ns step: the ring's
  period scattered by +/-0.3 ns from period to period (a stand-alone deck at I_R = 10 uA); with
  trtol 1 it scattered by +/-0.03 ns.
- Fix: `.option trtol=1` in the transfer deck. The count and trim benches kept the default at
  first; since design review R13 every bench that reads periods sets trtol=1 and a step of at
  most 1 ns.

## 2. The first point of each transient ran fast for microseconds
- Symptom: at the first point f fell from 6.95 to 6.56 MHz over 4 us with V_SG settled; without
  the buffer on RING it stayed at 6.50 MHz.
- Cause: the buffer's C_0 (then on the ring node) starts charged to the ring's trip point, not to
  its running mean; R_F then drives a current into the ring node for several R_F*C_0.
- Fix: the transients start with RING held at 2/3 of vdd for the operating point (`.ic`), near its
  running mean; the buffer now has an inverter ahead of C_0 (docs/notes/buffer.md).

## 3. Points too short at ss_cold
- Symptom: the transfer run at ss_cold was void: a point's 11th edge fell past its end.
- Cause: hold times set for tt frequencies.
- Fix: holds of 1.5 us plus 11 edges at 0.85 of the ss_cold frequency (5.2 to 2.5 us).

## 4. The gate settles in 0.14 us, not 0.6 us
- Symptom: the count bench opened its windows 6 us after each step, for 10 R_EL*C_G with C_G
  taken as 0.6 pF, and took 668 s at ss_hot.
- Cause: C_G was M_IS's whole gate capacitance; with the source following the gate through R_S
  the gate loads R_EL with far less. The settle bench (`signoff sim signoff/phosc.toml settle
  --corner tt`, and `--corner ss_cold`), a 355 mV electrode step, reads the gate 0.25 mV behind
  the electrode 1 us after the step (tt; 0.23 mV at ss_cold) and 0.002 mV after 2 us, so
  R_EL*C_G is about 0.14 us. f over 10 periods from 1 us after the step is 0.06 % (tt) and 0.19 %
  (ss_cold) under its settled value, and within 0.01 % from 2 us.
- Fix: the count bench opens its windows 2 us after each step (73 us in place of 81 us); the
  trim bench's final pass, whose steps are 59 mV, measures from 1 us after each step (docs/notes/trim.md).

## 5. The noise bench stopped under KLU
- Symptom: with `options = "klu"` in the configuration's [spice] table, the noise bench
  (`signoff sim signoff/phosc.toml noise --corner tt`) gave no value: "Noise simulation is not
  (yet) supported with 'option KLU'".
- Cause: ngspice's KLU solver serves transient, DC and AC, not .noise.
- Fix: `.option klu` in each transient deck (and in the trim bench's decks), none in the
  configuration; the noise bench then read 29.18 uV rms as before. The settle bench at tt read the
  same figures with KLU in 97 s against 114 s without. `.option bypass=1` was tried on the same
  bench for more speed and refused: it cut the run to 70 s but let the gate wander by up to
  1.25 mV (0.002 mV without).

## 6. The start-up run at ss_cold ended before DONE rose
- Symptom: in CI's first sign-off run on the drawn macro, row startup gave no value at ss_cold:
  "measure tdr ... out of interval" (the ring ran, 27 RING and 27 FOUT edges in the gate).
- Cause: DONE rises three FOUT periods after GATE falls (the synchroniser and the close), and at
  ss_cold the drawn macro's low end runs at 2.69 MHz (the route to the buffer and FOUT's 20 fF
  lowered it): DONE came at 19.11 us, past the deck's 19 us end.
- Fix: the deck runs to 20 us. `signoff sim signoff/phosc.toml startup --corner ss_cold` then
  read 0.104 counts (27 counts, DONE at 19.11 us).
