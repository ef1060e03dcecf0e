# starve_mirror: design notes

Cell: `xschem/starve_mirror.sch`. Runs: the transfer bench (`benches/transfer.sp`) on the whole
macro at tt, and stand-alone decks of the ring with this mirror (fixed I_R into IN) while designing.

## 1. Outputs collapsed each cycle: the ring ran fast and bowed
- Symptom: the first whole-macro transfer run at tt gave 15.4 to 49.5 MHz (span 34 MHz) and a
  nonlinearity of +5.6 % FS, where the ring bench with ideal sinks gave 17 MHz at 9 uA. A stand-alone
  deck at I_R = 10 uA gave 50 MHz; S1 swung from 0.11 V to 0.80 V every cycle and the bottom
  device's drain (X1) from 0.10 V to 0.30 V.
- Cause: while a ring stage's nfet is off, its mirror output has nowhere to take I_R from, so S and
  then X fall until the cascode and the bottom device (W/L 12/16) are in triode. The bottom
  device's gate-drain capacitance in triode (about half of 192 um2 of gate) is then charged from
  the ring node when the stage turns on: the fall is no longer starved by I_R alone.
- Fix: keepers MK1..MK3 (drain VDD, gate VCAS, source Sk) that feed the output while its stage
  is off, so S never falls below about VCAS - V_GS(keeper).

## 2. A regular-V_T keeper clamped too low: the ring bowed convex
- Symptom: with keepers of nfet_01v8 4/0.5 the transfer at tt bowed -2.42 % FS (limit 2 %); the
  ring's f/I_R rose from 2.24 to 2.26 MHz/uA over the top half of the span.
- Cause: the clamp (VCAS - V_GS of the keeper) sat at or under X + V_DSsat of the cascode
  (cascode W/L 8/1, as strong as the keeper), so at the higher currents the cascode still went
  into triode and X moved.
- Fix: keepers of nfet_01v8_lvt (lower V_T) and cascodes of W/L 4/1 (higher V_GS), so the cascode
  stays saturated at the clamp. Transfer at tt: -0.23 % FS
  (`python3 benches/run_deck.py tt benches/transfer.sp`, a script since replaced by `signoff sim`).
- A weaker ring pull-up (pfet W 8 or 4 instead of 24) was tried first, with the regular keeper: it
  made the ring faster and more convex (-2.5 % and -2.0 % FS at tt), and was dropped.

## 3. The ring starts slowly from its operating point with the keepers
- Symptom: in the transfer bench the first RING edge came at 8.9 us.
- Cause: at the DC operating point the keepers carry part of I_R, the ring nfets little, so the
  growth of the ring's unstable equilibrium is slow in simulation.
- Fix (benches): every transient starts with `.ic v(ring)={2*vdd/3}` (operating point with RING
  held, no uic), which moves the ring off its equilibrium as noise does in silicon. From VDD = 0
  the ring starts by itself: the startup deck (VDD and IBIAS ramped from 0 in 2 us, no kick) gives
  the first RING edge at 2.04 us and a 10 us gate of 50 counts against f*T = 49.8
  (`python3 benches/run_deck.py tt benches/startup.sp`, a script since replaced by `signoff sim`);
  the startup bench now runs at every corner as row `startup`.

## 4. Noise: the large bottom devices
- Symptom: the first sizes (bottom W/L 1.5/8) gave 17 uV rms each of the noise row's total.
- Cause: the mirror's 1/f noise is referred to V_SG by gm * n * R_S / G; a small bottom device has
  a large gate-referred 1/f noise.
- Fix: bottom devices W/L 12/16 (192 um2): 11 uV rms each at the top of the span (noise bench, tt).
