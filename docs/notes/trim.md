# trim: design notes

The two-point trim (`trim/`) sets the offset and gain codes from 1 ms counts
in pH 4 and pH 10 buffers; the design first, then each failure as symptom,
cause, fix and the run that showed it.

## Design

- Model (`twopoint.py`): N(pH, o, g) = (58 + g)/(58 + g_ref) * (S(pH) - o U),
  in counts of a 1 ms gate. Pass 1 at the reset codes (64, 42) with the design
  U (25 counts a code) gives (o1, g1); pass 2 at (o2, g1), o2 being o1 moved
  16 codes (see the first failure), measures the gain ratio and U. The final
  codes put pH 4 at 5,000 and the span at 10,000 counts, each rounded to the
  nearest code (a tie up) and clamped to its range.
- Counts file (`counts_file.py`): CSV `die,pass,ph,offset,gain,count`,
  columns and rows in any order, plain fields. Every fault is named with its
  line; the whole-die checks run only once every line reads. A count is
  refused if it is negative, 0 (no FOUT edge: the ring stopped or the gate
  never opened), under 1,000 or at 65,535 (the counter saturated). 1,000 is a
  1 ms gate at 1 MHz, the zero_scale row's floor, where pH 4 aims at 5,000: a
  running ring under it means a gate shorter than 1 ms, or a ring below its
  range, and a count alone cannot tell which, so the reason names both.
- Command (`python3 -m trim FILE`, `make trim COUNTS=FILE`): prints
  `die,offset,gain,state`, one line a die in name order, state `next` (pass 1
  only: the codes for pass 2) or `final` (both passes: the codes to load).
  Exit status 0, 2 (file refused, nothing on standard output) or 3 (codes
  clamped, named on standard error). `make trim` hands the name over through
  the environment, so it stays one word; GNU make exits 2 for any failed
  recipe, and its `Error N` line and the recipe's own last line carry the
  trim's status.

## Pass 2 toward mid-range could not solve U (design review R6, second review)

- Symptom: in the first plan, pass 2 was taken at pass 1's offset moved
  16 codes toward mid-range. From o1 = 80 that lands on 64, pass 1's own
  offset: U = dN / (o2 - 64) is 0/0. From o1 = 81 it lands on 65, one code
  from pass 1, and a small misfit of the model makes U wildly wrong.
- Cause: the step toward 64 shrinks the offset difference between the two
  passes, which is what U is measured over.
- Fix: within 32 codes of 64 (|o1 - 64| <= 32) pass 2 moves 16 codes away
  from 64 (at 64 itself, down to 48); outside, 16 codes toward 64. Pass 2 is
  then always at least 16 codes from 64 and within 0..127
  (`pass2_offset_code`).
- Shown by: the design review (not a run here);
  `test_pass2_offset_by_hand` checks every o1 in 0..127.

## One refused row gave two faults

- Symptom: `python3 -m trim tests/cases/trim_bad_empty_die.csv` printed
  "line 3: empty die name" and also "line 2: die D pass 1 has no pH 10 row";
  `trim_bad_quoted_field.csv` likewise.
- Cause: the whole-die checks (missing buffer, pass 2 codes) ran on the rows
  that were left after a refused row, whose die could not be read.
- Fix: the whole-die checks run only once every line reads; a refused row
  gives one fault.
- Shown by: the run above; `test_refused` checks the first fault's line.

## Ties were not tested

- Symptom: with `round()` (ties to even) in place of rounding ties up, all
  92 tests still passed.
- Cause: no case put an exact code on a half.
- Fix: `test_ties_round_up` (gain 4.5 goes to 5, offset 64.5 to 65).
- Shown by: the tests run on a copy of `trim/` with that change.

## Frequency read with a coarse step set the wrong gain (R13)

- Symptom: in the first sign-off run, mismatch sample 3 ended at 3.56 % FS and
  sample 18 at 3.06 % FS (trim_error_mismatch, tt). The pending reason put it
  on the gain units: the final gain code lay 4 codes under pass 2's, and the
  span fell 2.2 % more than the (58 + g) law says. That was wrong: the unit
  groups drawn from twelve seeds stay within 0.4 of a unit (design review,
  R13).
- Cause: the trim bench read f over 10 ring periods from a transient with a
  2 ns step and ngspice's default truncation-error control (trtol 7). The
  period then scatters from edge to edge and the 10-period figure carried up
  to 2.3 % of error. In sample 3, pass 2 at pH 10 read 15.16 MHz against
  14.81 MHz with tighter settings, and the trim took that error for a change
  of span and set gain 25 in place of 28 (design review, R13).
- Fix: the trim bench's decks set `.option trtol=1` and `tran 1n`, as the
  transfer bench does. The supply, fmax and ring benches, which also read
  periods, have the same settings. A run of the trim bench takes about 137 s
  on the schematics and 240 to 300 s on the extracted core (one core each).
- Shown by: the convergence run below, and the trim rows rerun with the fix.

Convergence run: the pass 2 deck of mismatch sample 3 (tt, 27 C, 1.8 V,
offset 42, gain 43) from the run folder of
`signoff sim signoff/phosc.toml trim --corner tt --samples 3`, run again with
the sign-off's own header, cells and start-up file at three settings, on
the earlier extraction of the core named below (MIM 6.57 x 6.57 um).

| settings | f at pH 4 (MHz) | f at pH 10 (MHz) | pH 10 against the finest |
|---|---|---|---|
| 2 ns, trtol 7 (the old bench) | 5.36366 | 15.3545 | +0.27 % |
| 1 ns, trtol 1 (the bench now) | 5.35178 | 15.3361 | +0.15 % |
| 0.5 ns, trtol 1, reltol 1e-4 | 5.35004 | 15.3134 | - |

The 1 ns, trtol 1 deck reproduced the figures of the sign-off's own run of
that pass exactly. Its residual error is 0.15 % of f, under the 0.2 % that
the architecture allows for a frequency read from periods. On this netlist
the old settings erred by 0.27 % only; the error of a coarse step depends on
where the steps fall on the edges, and reached 2.3 % on the first cut.

Trim rows with the fix (`signoff sim signoff/phosc.toml trim --corner C`,
the rows at 27 C and 1.8 V, schematic core, 5 fF estimated on each ring node):

| corner | err_after_pct | final gain code | final offset code | err_before_pct (at 27 C, 1.8 V) |
|---|---|---|---|---|
| ss_cold | 0.36 | 58 | 39 | 23.12 |
| tt | 0.66 | 28 | 67 | 22.41 |
| ff_hot | 1.04 | 6 | 101 | 89.25 |

On the schematics the gain code at ss is 58, two codes from the range's
limit of 60. On the extraction of the drawn core (ring MIM 6.57 x 5.4 um),
with `--at temp=27 --at vdd=1.8`:

| corner | err_after_pct | final gain code | final offset code | err_before_pct |
|---|---|---|---|---|
| ss_cold | 0.20 | 54 | 38 | 19.48 |
| tt | 0.91 | 31 | 60 | 17.14 |
| ff_hot | 0.14 | 10 | 84 | 70.19 |

The gain codes at ss and ff keep at least 3 codes from each end of the range
3 to 60 (R21).
CI's sign-off run (`.ci/run`), on the core's merged extraction (docs/notes/layout.md), read the
same codes and 0.18 (ss_cold), 0.92 (tt) and 0.19 (ff_hot) % FS; trim_error_mismatch, 20
fixed-seed samples at tt: 0.11 to 1.16 % FS, every sample met.
An earlier extraction, with the MIM still 6.57 x 6.57 um and 14 to 16 fF of
wiring on each ring node, needed gain 42 at tt and ran out of range at ss
(pass 2 at gain 63 still 4.6 % short of the span).

## The gain code at ss_cold, 2 codes from the row's end (R21, R43)

- Symptom: CI's sign-off run of 8df1343 read trim_gain_code 58 at ss_cold (34 at tt, 13 at
  ff_hot), inside the row's 3 to 60 but 2 codes from its end, where the design review asks for
  at least 3 (R21); with RING off the macro's pins and the starving mirror rebalanced it read 58
  again (14 at ff_hot) on the drawing.
- Cause: the macro's route on the ring node slowed the ring about 4 %; taking RING off the pins
  gave back one code, and the rebalanced stack slowed the ring by about as much again
  (docs/notes/ring.md, item 9).
- Fix: the ring's C_N narrowed from 5.4 to 4.7 um (ring.sch and core.tcl's `stage` together).
  On the drawn macro at 081d953 (`signoff sim signoff/phosc.toml trim --corner C --samples 0
  --at temp=27 --at vdd=1.8`, one core each, 45 to 75 s a corner):

  | corner | final gain code | final offset code | err_after_pct |
  |---|---|---|---|
  | ss_cold | 53 | 34 | 0.29 |
  | tt | 31 | 60 | 0.89 |
  | ff_hot | 11 | 92 | 0.85 |

  The gain codes keep 7 (ss_cold) and 8 (ff_hot) codes inside the row's 3 to 60, and the offset
  codes 26 and 27 inside the row's 8 to 119; 8289421 (the stack's VCAS from its own output) read
  the same codes (offset 93 at ff_hot) and 0.27, 0.88 and 0.76 % FS. On da99136 (the same C_N and trim codes),
  `signoff sim signoff/phosc.toml trim --corner tt --samples 20 -j 2` read trim_error_mismatch
  0.25 to 1.18 % FS over the 20 fixed-seed samples (at most 3; 8 min 14 s on two cores).

  Crossings D and E of docs/notes/corners.md at the trim's 27 C and 1.8 V (a scratch configuration
  of kind models with those two corners, the project's cells and the trim bench, not kept; `signoff
  sim CONFIG trim --corner C --samples 0 --at temp=27 --at vdd=1.8` on 081d953): slow process with
  resistors and capacitors low needs gain 15 (offset 68), fast process with them high gain 46
  (offset 51). The resistor and capacitor corner moves the codes more than the process does, and
  the four corners' pairing (ss with high, ff with low) holds the codes' extremes.

## The trim bench's time

- Symptom: 27 runs of the trim bench (three corners at 27 C and 1.8 V, four at their own
  conditions for error_before_trim, 20 mismatch samples) at 240 to 300 s each on the extracted
  core put the sign-off run, by that estimate, over its 30-minute budget.
- Cause: 38 us of simulated time a run, of which 16.5 us was the 1.5 us of settling before each
  of the eleven points; the final pass's holds allowed for a frequency 30 % under its target.
- Fix: the final pass measures from 1 us after each step (its steps are 59 mV, a sixth of the
  355 mV step after which the settle bench reads f 0.19 % low at ss_cold 1 us on:
  docs/notes/phosc_analog.md) and holds for 11 edges at 0.85 of the target frequency; the two
  passes keep 1.5 us and 0.7 of their guesses. A run now simulates about 33 us. With `.option klu`
  and the offset array's groups then as single instances (since undone: docs/notes/offset_dac.md),
  the run at tt (`signoff sim signoff/phosc.toml trim --corner tt --samples 0 --at temp=27 --at
  vdd=1.8`) took 157 s and read the same codes (offset 60, gain 31) and 0.88 against 0.91 % FS.
  Most of the time went in the drawn core's netlist, which the merged extraction cut from 450
  devices to 61 (docs/notes/layout.md).

## make trim passed the file's name to the shell (R31)

- Symptom: `make trim COUNTS='lot a.csv'` read two files, `a.csv` and
  `lot`; `make trim COUNTS='a.csv; cmd'` ran `cmd`; a clamped lot (trim exit
  3) and a refused file (exit 2) both left make with exit 2 and nothing to
  tell them apart (design review, R31).
- Cause: the recipe was `$(PYTHON) -m trim $(COUNTS)`: make pastes the value
  into the shell's text unquoted. GNU make's own exit status is 0, 1 (-q) or
  2, whatever a recipe returns.
- Fix: the recipe reads the name from the environment (make exports a
  variable set on its command line) as `"$COUNTS"`, and ends with a line that
  names the trim's status (`make trim: trim exit status 3: codes clamped`)
  before make's `Error 3`. make still exits 2; a script that needs 3 apart
  from 2 runs `python3 -m trim FILE`. Tests: `test_make_trim_*` in
  tests/test_trim.py (a name with spaces, a name with `; touch MARK` that
  makes no MARK, status 3 and 2 through make).

## A short gate's count was called a dead ring (R31)

- Symptom: counts from a 20 us gate (93 and 351) and a negative count were
  refused as "ring dead or stopped" (design review, R31).
- Cause: one rule, count under 1,000, with one reason.
- Fix: a negative count, a count of 0 and a count from 1 to 999 each have
  their own reason; the last names the 1 ms gate at the 1 MHz floor and both
  readings it allows (a shorter gate, or a ring below its range). Tests:
  `trim_bad_count_negative.csv`, `trim_bad_count_short_gate.csv`,
  `test_short_gate_names_both_readings`.
