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
- Cause: the clamp (VCAS - V_GS of the keeper) sat well under X + V_DSAT of the cascode
  (cascode W/L 8/1, as strong as the keeper), so at the higher currents the cascode went deep
  into triode and X moved.
- Fix: keepers of nfet_01v8_lvt (lower V_T) and cascodes of W/L 4/1 (higher V_GS). This raised
  the clamp and cured the bow (transfer at tt: -0.23 % FS, `python3 benches/run_deck.py tt
  benches/transfer.sp`, a script since replaced by `signoff sim`), but it did not bring the
  cascodes into saturation at the clamp, as this item once said: on the running macro the
  cascodes sit 5 to 29 mV and the bottom devices 11 to 160 mV short of their V_DSAT (item 5).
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

## 5. Cascodes and bottom devices short of saturation in oscillation (R23, R35)
- Symptom: rows cascode_margin and ring_floor (`benches/stack_margin.sp`; `signoff sim
  signoff/phosc.toml stack_margin --corner C`, drawn core) at the top of the span, offset 0,
  gain 63:

  | corner | bottom devices (mV) | cascodes (mV) | RING low (V) | takeover (V) | floor headroom (V) |
  |---|---|---|---|---|---|
  | tt | -66.6 | -12.2 | 0.399 | 0.755 | 0.356 |
  | ss_cold | -11.0 | -5.2 | 0.387 | 0.591 | 0.204 |
  | ss_hot | -28.5 | -28.7 | 0.450 | 0.710 | 0.260 |
  | ff_hot | -160.3 | -26.6 | 0.442 | 0.943 | 0.500 |

  The margins are V_DS - V_DSAT, the least over 10 periods of the four cascodes and of the four
  bottom devices. cascode_margin (at least 50 mV) is missed at every corner; ring_floor (at
  least 0.15 V) is met at every corner.
- Cause: the stack has no room for both devices. While a stage is off its keeper holds S at
  VCAS - V_GS(keeper), 0.39 to 0.45 V, and the bottom devices (12/16) need 0.26 V (ss_cold) to
  0.41 V (ff_hot) of V_DSAT at the top of the span, the cascodes (4/1) 0.13 to 0.19 V. The
  stack needs S at least V_DSAT(bottom) + V_DSAT(cascode) + 0.1 V, while the ring's floor,
  which is that clamp, must stay 0.15 V under the level at which the next hvt pull-up takes
  over, 0.59 V at ss_cold. With a common VCAS for cascodes and keepers the cascode's V_DS at
  the clamp is V_GS(cascode) - V_GS(keeper), set by sizes alone.
- Measurement: V_DSAT is read from replicas of the same sizes in the deck, driven by copies of
  the macro's node voltages at every time point, since the extraction renumbers the devices.
  The drawn core names the inner nets it probes (IN, XD, X1 to X3, S1 to S3) by labels. On the
  schematic, the devices' own V_DSAT (a scratch deck with `@m` probes, `signoff sim
  --schematic` at tt) gave -64.0 and -12.3 mV against the replicas' -66.6 and -12.2 mV on the
  extraction.
- Takeover level: the gate voltage at which a replica of the ring's pull-up (hvt 24/0.35,
  source and body at VDD, drain at VDD/2) sources the stage's I_R, the mean current of the third
  bottom device over the same periods.

Attempts to fix it, each with a scratch deck (not kept) of the macro with a parametric starving
mirror, VCAS and a separate keeper line VKEEP as ideal sources through 100 kohm (first two) or
nfet diodes at 1 uA (third), or cascode gates on IN (fourth), run by `signoff sim ... --schematic` at the four corners. Figures are
the least margin of stage 3 and the diode side (mV) and the floor headroom (V):

1. Wider cascodes and bottom devices, VCAS lowered, keepers on the old 1.05 V. Bottom 24/12,
   cascode 12/1, VCAS 0.95 V: ff_hot 23 and 15 mV; bottom 48/12, cascode 16/1, VCAS 0.92 V:
   tt 66 and 84, ss_cold 67 and 88, ss_hot 47 and 91, ff_hot 43 and 72 mV, floor headroom
   0.228 V at ss_cold. The 48/12 bottoms (2,304 um2 of gate for the four) do not fit the core's
   area budget.
2. Bottom 24/8 (the gate area of today's 12/16), shorter cascodes 6/0.5 or 4/0.5, VKEEP
   1.10 V, VCAS 0.93 V: the sum of the two margins is enough at every corner (spare above
   2 x 50 mV: tt 58, ss_cold 70, ss_hot 47, ff_hot 32 mV for 6/0.5), but splitting it needs
   VCAS within 0.965 to 1.009 V at all four corners together, a window 44 mV wide with the
   same centre at every corner.
3. The same sizes with VCAS and VKEEP from nfet diodes at 1 uA (0.42/8 or 0.42/9 for VCAS,
   0.42/14 or 0.42/16 for VKEEP): an nfet diode spreads 80 to 90 mV from ff_hot to ss_cold,
   so VCAS fell out of the window at ff_hot or ss_cold, and VKEEP, highest at slow process,
   raised the floor at ss_cold to 0.09 to 0.12 V under the takeover level (ring_floor missed).

4. Cascodes self-biased from IN (gates on IN, nfet_01v8_lvt, so that X = V_GS(bottom) -
   V_GS(cascode) follows the bottoms' V_DSAT), bottom 24/8, keepers on bias's VCAS line: the
   bottoms' margin then moves only 24 mV over the corners (8/0.5 cascode: -38, -30, -54, -53 mV
   at tt, ss_cold, ff_hot, ss_hot), but X sits 0.09 to 0.12 V too low, and an lvt cascode at
   L = 1 instead of 0.5 lowers it further. The two margins together leave 0.074 to 0.079 V at
   ff_hot (keepers 4/0.5 or 6/0.5), short of the 0.1 V that two 50 mV margins need.

Open: VKEEP must rise from slow to fast process as the takeover level does (it is VDD less the
hvt pull-up's V_SG), and VCAS must stay flat. A VKEEP taken from VDD through a pfet diode rises
too far at ff_hot (about 0.3 V over ss_cold). Attempt 4's tracking, with a cascode whose V_GS
lies between the lvt and the regular device's and a clamp raised about 40 mV at fast process,
is the nearest to closing. The row stands in signoff/pending.

## 6. The stack and noise benches at the clamp (not done)
- Symptom: with S1 to S3 held at the macro's clamp (0.39 V) in place of 0.7 V, the noise bench
  read 623 uV rms and the stack bench's I_R came out at -2.5 uA (scratch runs at tt through
  `signoff sim`).
- Cause: at the clamp the keepers conduct, so a source holding S carries the cascode's current
  less the keeper's, and the keeper's own noise with it.
- Fix: none yet. Both benches still hold S at 0.7 V, where the keepers are off; they need the
  cascodes' current apart from the keepers' (a probe on the cascode itself). The item stands in
  signoff/pending as `stack_noise_clamp`.
