# trim: design notes

Failures met while building the two-point trim (`trim/`), each as symptom,
cause, fix, and the run that showed it.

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
