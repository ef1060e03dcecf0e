# corners: the crossings outside the four corners

The four corners pair slow process with resistors and capacitors high and low supply, and fast
process with them low and high supply. The specification's ranges also allow the crossings below.
Each block's shortest bench was run once at each of them, outside CI. The transfer and startup
benches simulate the extraction of the drawn core (ring MIM 6.57 x 5.4 um; the sign-off's own
extraction, before the merged netlist of docs/notes/layout.md); stack, ring, buffer
and buffer_loop simulate their leaf schematics (the ring alone carries no wiring). No block
stopped working and no row was missed.

| crossing | process | temperature | supply | resistors and capacitors |
|---|---|---|---|---|
| A | ss | 0 C | 1.89 V | high |
| B | ff | 70 C | 1.71 V | low |
| C | ff | 0 C | 1.89 V | low |
| D | ss | 0 C | 1.71 V | low |
| E | ff | 70 C | 1.89 V | high |

## Runs

Crossings A to C are a corner of the configuration with another temperature or supply:

    signoff sim CONFIG stack ring buffer buffer_loop transfer startup --corner ss_cold --at temp=0 --at vdd=1.89 -j 1
    signoff sim CONFIG stack ring buffer buffer_loop transfer startup --corner ff_hot --at temp=70 --at vdd=1.71 -j 1
    signoff sim CONFIG stack ring buffer buffer_loop transfer startup --corner ff_hot --at temp=0 --at vdd=1.89 -j 1

CONFIG was a scratch configuration that includes `signoff/phosc.toml` and adds the buffer's two
leaves (`buffer_coupling`, `buffer_inverters`) for `buffer_loop`. The resistor and capacitor
corner cannot be set by `--at`, and a configuration holds at most five corners, so crossings D and
E ran from a second scratch configuration of kind models with the same cells (the core with its
layout) and benches, and these two corners only (`process`, `vdd`, `temp`, `res`, `cap` as in
the table):

    signoff sim CONFIG_RC stack ring buffer buffer_loop transfer startup --corner ss_rclow -j 1
    signoff sim CONFIG_RC stack ring buffer buffer_loop transfer startup --corner ff_rchigh -j 1

Neither scratch configuration is kept in the project.

## Results

Limits are the rows' (transfer, startup, buffer_loop) and the architecture's bounds (stack, ring,
buffer).

| bench | figure | bound | A | B | C | D | E |
|---|---|---|---|---|---|---|---|
| stack | I_M at the low end, offset 127 (uA) | at least 1 | 1.60 | 3.61 | 2.91 | 3.20 | 1.72 |
| stack | diode V_SG at the top, gain 63 (V) | at most 0.9 | 0.751 | 0.519 | 0.625 | 0.782 | 0.481 |
| stack | V_S of M_IS at the top (V) | at most 0.47 at ss | 0.456 | 0.480 | 0.463 | 0.436 | 0.503 |
| stack | V_DS spare of M_IS (mV) | at least 100 | 494 | 471 | 595 | 278 | 694 |
| ring | f at 20 uA (MHz) | at most 60 | 35.8 | 48.5 | 45.1 | 42.6 | 40.4 |
| ring | T0 (ns) | at most 1 | 0.80 | 0.34 | 0.33 | 0.65 | 0.72 |
| ring | bow, 2 to 9 uA (% of span) | budget +1.0 to +1.5 | 1.47 | 1.73 | 1.47 | 1.53 | 1.62 |
| buffer | crowbar parked (uA) | at most 10 | 2.80 | 3.98 | 5.18 | 1.60 | 5.68 |
| buffer | R_F*C_0 at x (us) | at least 1.5 | 3.08 | 1.89 | 1.82 | 1.87 | 2.92 |
| buffer | OUT edges equal IN edges, 0.2 to 60 MHz and stops | equal | yes | yes | yes | yes | yes |
| buffer_loop | pm_deg | at least 45 | 79.2 | 79.9 | 76.9 | 82.0 | 78.2 |
| buffer_loop | ugf_mhz | - | 0.93 | 1.38 | 1.74 | 1.06 | 1.07 |
| transfer | nl_pct | at most 2 | 0.149 | 0.286 | 0.258 | 0.185 | 0.095 |
| transfer | f_zero_mhz | at least 1 | 2.94 | 7.77 | 6.10 | 5.40 | 4.28 |
| transfer | f_span_mhz | at least 8 | 10.33 | 16.59 | 16.25 | 15.00 | 11.38 |
| startup | err_counts | at most 1 | 0.59 | 0.73 | 0.04 | 0.00 | 0.18 |
| startup | RING / FOUT edges in the gate | equal, at least 10 | 29 / 29 | 78 / 78 | 61 / 61 | 54 / 54 | 43 / 43 |

Every row and bound was met except the ring's own bow budget, which it exceeds by up to 0.23
points at B, D and E. The bow budget is a share of the 2 % FS row, and the whole transfer stays
under 0.3 % FS at every crossing. The V_S bound holds at slow process only, where the stack is
tightest; at fast process with resistors high (E) V_S rises to 0.503 V with V_DS still 694 mV
clear of the knee.

## The trim at the resistor crossings

The trim's rows are set at 27 C and 1.8 V on slow, typical and fast process, each with its own
resistor corner. A review of a later bias (docs/notes/drift.md, attempt 1) ran the trim at the
two crossings of process against the resistor corner, where that bias ran out of offset codes.
The same runs on the macro as it stands, from the scratch configuration of crossings D and E with
the trim bench added (`signoff sim CONFIG_RC trim --corner ss_rclow --at temp=27 --at vdd=1.8`,
and the same on ff_rchigh):

| crossing at 27 C, 1.8 V | final offset, gain (8 to 119, 3 to 60) | error after trim (% FS, at most 3) | error before trim (% FS) |
|---|---|---|---|
| ss, resistors and capacitors low | 77, 15 | 0.30 | 54.0 |
| ff, resistors and capacitors high | 46, 47 | 0.66 | 10.8 |

Both stay inside the code ranges and within the trim's limit.

## Buffer bench under the sign-off

- Symptom: the buffer bench stopped with "Undefined parameter [vdd]" at crossings A to C.
- Cause: it set its held input level by `alterparam hold_v = {vdd}`. After the reset that
  follows, ngspice no longer resolved vdd under the sign-off's header.
- Fix: the bench reads the supply from the previous transient and sets hold_v to that number.
  The buffer rows above come from the fixed bench.

## Transfer and core benches on the extracted core

- Symptom: at ss_cold the transfer bench voided its run on an earlier extraction of the core
  (MIM still 6.57 x 6.57 um): the low end read 2.60 MHz, and its 11th edge fell at 5.57 us into a point held 5.2 us.
- Cause: each point's hold was sized for 11 edges at 0.85 of the schematic's ss_cold frequency
  (2.87 MHz at the low end); the extracted ring nodes carry more wiring than the 5 fF estimate.
- Fix: the holds now allow 11 edges at 0.7 of that frequency (36.6 us in all, from 29.9 us); the
  core bench has the same points. The trim bench holds pass 1, taken at reset codes, for 4 MHz at
  pH 4 (from 5 MHz), since the slow corner read 3.5 MHz there on an extraction.

## Corner rows

`make corners` runs `transfer`, `count`, `startup` and `buffer_loop` in one `signoff sim`, each
at its rows' corners (the four corners), and `trim` in a second, at its rows: 27 C and 1.8 V on
ss_cold, tt and ff_hot, and its printed error before trim at each corner's own supply and
temperature. `MC=1` gives the second run the 20 fixed-seed mismatch samples of
trim_error_mismatch at tt.

- Symptom: the first `make corners MC=1` on a fresh clone, one `signoff sim` of all five
  benches with `--samples 20`, took about 50 minutes on 8 cores.
- Cause: `signoff sim --samples 20` runs every bench it is given on every sample, so transfer,
  count and startup were also simulated on the 20 samples, with no row to read them.
- Fix: the analog benches run with `--samples 0` and the trim alone takes the samples, as two
  runs whose tables `benches/corner_table.py` reads together.

The figures are printed as a table from each run's `spec/values.csv` by
`benches/corner_table.py`, which exits 1 with the reason on a failed run, a row without a figure,
a short count of samples, or a row that the sign-off reports missed. `CORNER_BENCHES` and `JOBS`
narrow the runs.
