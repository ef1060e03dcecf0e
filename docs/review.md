# Review table

One line per finding of the design review of the plan (R1 to R12), then the cases of the second
review of the plan (issue "Cases from a second review of the plan"), each with the test or run that
answers it and its result. Figures name their run; "sign-off run" is `signoff run
signoff/phosc.toml` (its table: `spec/table.md`), "sim" is `signoff sim signoff/phosc.toml BENCH
--corner C`.

## Design review of the plan

| finding | test or run | result |
|---|---|---|
| R1 counter one short | `logic` bench (benches/tb_phosc_counter.sv): COUNT is floor or ceil of f*T over 10 FOUT periods, 48 GATE phases each, window lengths giving both | failures = 0 of 4702 checks (sim logic); row logic_failures met |
| R2 gain trim cannot reach the fast die | `trim` bench prints the codes at ss, tt, ff (27 C, 1.8 V); gain law (58 + g), reset 42, 1 % steps (case 3 below) | gain codes 56 (ss_cold), 27 (tt), 4 (ff_hot): within 3 to 60 (sim trim, each corner) |
| R3 offset DAC pedestal, end codes | `stack` bench at code ends and corners; trim bench offset codes | I_M at the low end, offset 127: 1.64 uA (ss_cold) to 4.2 uA (ff_hot), at least 1 uA (sim stack); offset codes 35 (ss), 66 (tt), 96 (ff), within 8 to 119 (sim trim); the `fmax` deck at offset 0, gain 63, ff_hot, top of the span: 34.5 MHz, RING and FOUT alike (at most 60; row fmax, sign-off run) |
| R4 count bench could compare FOUT with itself | `count` bench: f from RING before C_0, RING and FOUT edges counted per window, windows 6 us (10 R_EL*C_G) after each step; planted fault tests/faults/ring_stopped.patch | count_error 0.57 (tt), 0.24 (ss_cold), 0.80 (ss_hot), 0.64 (ff_hot) counts, RING and FOUT edges equal in every window (sign-off run); the planted stopped ring fails count_error (sign-off run, faults: 1 of 1 caught) |
| R5 ring's unstarved pull-up | `ring` bench, ideal currents, I_R 1 to 10 uA, four corners (docs/notes/ring.md); in situ, the transfer bench | ring alone bows +1.44 to +1.69 % (concave); in situ with the starving mirror the whole transfer bows at most 0.46 % (transfer, four corners, sign-off run) |
| R6 pass 2 cannot solve U on a centred die | trim: pass 2 at o1 moved 16 codes (away from 64 within 32 codes of it, else toward); pytest known answers with pass 1 at 64, range ends, both row orders, every pass-1 offset 0 to 127 | tests/test_trim.py passes |
| R7 bridge counts each edge twice | `bridge` deck: ideal pulses at 1, 5, 20, 47 MHz, six GATE phases, bridges with no unknown band, 10 ps delays | double_counts = 0, err_max_counts = 0 (sim bridge); row bridge_double_counts met |
| R8 no FOUT edge: no clear, no DONE | `logic` bench: windows with FOUT held low and high read 0 and raise DONE; buffer bench: a stopped input parks OUT low with no extra edge | failures = 0 (sim logic); buffer bench, four corners (docs/notes/buffer.md); `startup` deck (VDD and IBIAS ramp from 0 in 2 us, no kick): first RING edge at 2.04 us, 10 us gate reads 50 against f*T = 49.8, RING and FOUT edges 50 and 50 (`python3 benches/run_deck.py tt benches/startup.sp`; tt only so far) |
| R9 stack at ss_cold 1.71 V | `stack` bench at ss_cold, top of span | diode V_SG 0.751 V (at most 0.9), V_S 0.456 V (at most 0.47), V_DS spare of M_IS 314 mV (at least 100) (sim stack, ss_cold) |
| R10 CI time | counts as floor(f * 1 ms) from f over 10 periods; one transient a pass, electrode stepped by PWL; `.ci/run` prints each bench's time | the benches of the sign-off run took 71.7 CPU-min in all, count the most (29.9 CPU-min over four corners), trim 30.8 CPU-min over 27 runs (benches/bench_times.py on the sign-off run's folders); `.ci/run` prints these times |
| R11 one IBIAS pin feeds two references | `bias` is the only load on IBIAS; `stack` prints NREF current and VCAS | NREF 0.85 uA (ss_cold), 0.90 (tt), 0.87 (ss_hot), 0.94 (ff_hot); VCAS 1.083, 1.055, 1.115, 1.032 V (sim stack) |
| R12 garbled counts files | pytest refusal cases in tests/cases/ (37), each refused with file, line and reason, exit 2, nothing on stdout; clamped dies exit 3 | tests/test_trim.py passes |

## Second review of the plan (cases held for the plan, in our words)

| case | what held | answer | result |
|---|---|---|---|
| 1 pass 2 can land on pass 1's offset | moving 16 codes toward 64 from 80 lands on 64 (U is 0/0), from 81 leaves one code (U scaled by noise) | fixed: within 32 codes of 64, pass 2 moves 16 codes away from 64, else toward it; the trim is tested at every pass-1 offset 0 to 127 | tests/test_trim.py passes |
| 2 pass 1 alone is refused | a user with pass 1's pair had no way to get pass 2's codes | fixed: pass 1 alone prints the pass-2 codes marked `next`; both passes print `final`; pass 2 without pass 1 is refused | tests/test_trim.py passes |
| 3 gain array cannot reach the ff gain | with reset 32 and steps of at most 1.1 % of G(32), code 3 gives at least 0.68 of G(32) | fixed: reset gain code 42, G(g) = (58 + g) units, one code 1.0 % of G(42) | the trim bench needs gain codes 4 (ff), 27 (tt), 56 (ss) at 27 C, 1.8 V: the ff-to-ss spread of the span is 1.8, close to what codes 3 to 60 cover (1.93) |
