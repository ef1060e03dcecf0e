# phosc_digital through the stock flow: notes

`flow/run.sh` takes phosc_digital (`trim_register.md`) through the kit's stock ORFS flow on
sky130hd, from synthesis to the routed GDS, then runs ORFS's KLayout DRC and a timing run of its
own at each corner. Its files are `flow/config.mk`, `flow/phosc_digital.sdc` and
`flow/slack.tcl`. It works in `$SIGNOFF_DIR` under the sign-off and in `build/flow/` otherwise,
and empties its `work/` folder first, so no step is taken from an earlier run. Nothing is written
into `$FLOW_HOME` or the source tree.

## Settings

| setting | value | reason |
|---|---|---|
| PLATFORM | sky130hd | |
| CORNERS | slow fast | the stock flow repairs every corner it is given |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the kit's slow library that encloses 1.71 V and 70 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the kit's fast library that encloses 1.89 V and 0 C |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.55 | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.1 ns | |
| NUM_CORES | 2 | |
| KLAYOUT_DRC_FILE | a run-time copy of the stock deck with `threads(1)` | the stock deck asks for four threads |

Synthesis uses the platform's typical library. The stock DRC deck checks the back end (metal and
vias) and the manufacturing grid; its front-end rules are off. `make lvs` is not run, because it
fails as installed.

## Constraints

| item | constraint | reason |
|---|---|---|
| fout | clock, 16.667 ns (60 MHz) | the highest FOUT the frequency plan allows |
| tclk | clock, 100 ns (10 MHz) | |
| gate | clock, 100 ns, high and low for 50 ns | it clocks the window request flop `req`; its shortest window is three FOUT periods high and three low |
| clock groups | {fout gate} asynchronous to {tclk} | no path joins them |
| derate | 0.95 early, 1.05 late, cells and wires, data and clock | on-chip variation |
| uncertainty | 0.2 ns setup, 0.05 ns hold | FOUT's period jitter bears on setup only |
| req to ack, ack to req | max delay of one FOUT period, clock latency ignored; no hold check | the window handshake (`counter.md`, "Clock-domain crossings") |
| gate as data | false path | it enters the two-flop synchroniser and DONE, both asynchronous to fout |
| tdi, tload, rst_n | input delay 0 to 20 ns after tclk's falling edge | the tester changes them after the falling edge; rst_n is released with gate low, where every FOUT flop loads its reset value, so only tclk times it |
| tdo | output delay 20 ns to tclk | the tester reads it before the next rising edge |
| ofs, gain | output delay 0 to tclk | codes settle within a tclk period of the load |
| count, ovf, done | output delay 0 to fout | COUNT settles within a FOUT period, before DONE rises |
| drivers | inv_1 on fout (the buffer's last inverter, pfet 1 um, nfet 0.42 um), buf_2 on the other inputs | |
| loads | 20 fF on every output | |

## Figures

`flow/slack.tcl` loads the final database and its extracted parasitics, reads
`flow/phosc_digital.sdc` itself with the clocks propagated, and fails if `check_setup -verbose`
reports any unclocked or unconstrained logic. It prints the worst setup and hold slack at each
corner. `flow/run.sh` prints:

| figure | meaning |
|---|---|
| detailed_route_violations | the detailed router's last violation count (`detailedroute__route__drc_errors`) |
| antenna_violations | nets that break the antenna rule after routing (`detailedroute__antenna__violating__nets`) |
| drc_violations | items in the KLayout DRC report of the final GDS |
| route_violations | their sum (row route_violations) |
| slack_slow_setup_ns, slack_slow_hold_ns, slack_fast_setup_ns, slack_fast_hold_ns | worst slack of each check at each corner, derated |
| slack_slow_ns, slack_fast_ns | the worse of setup and hold at each corner (rows slack_slow, slack_fast) |

A failed make step, a missing report or report section, or a slack line that cannot be read
fails the script (status 1, or 2 for a line that cannot be parsed, with the file and line named).

Run `signoff sim signoff/phosc.toml flow --out build/flow_sim/run` (no corners; about 1.5 minutes
on two cores):

| figure | value |
|---|---|
| route_violations | 0 (0 detailed routing, 0 antenna, 0 DRC) |
| slack_slow_ns | 0.655 (setup 12.681, hold 0.655) |
| slack_fast_ns | 0.166 (setup 15.218, hold 0.166) |

The worst setup path at the slow corner runs through the counter's incrementer (cnt[4] to
cnt[10]). The worst hold path at both corners is the synchroniser's `gate_sync[0]` to
`gate_sync[1]`. In the same run the ORFS report gives a die of 7,456 um2, 364 cells of 2,887 um2,
48 of them flip-flops.

## Failures met

### Hold repair filled the block with delay cells

- Symptom: with a clock uncertainty of 0.2 ns on both checks and HOLD_SLACK_MARGIN of 0.2 ns,
  `bash flow/run.sh` met every row (slack_slow_ns 1.009, slack_fast_ns 0.194) with 57
  `dlygate4sd3_1` hold cells in a block of 48 flip-flops.
- Cause: the 0.2 ns stood for FOUT's period jitter, which only a setup check sees. On hold it
  asked the repair for 0.2 ns more than any same-edge check needs, and the margin added to it.
- Fix: uncertainty 0.2 ns on setup and 0.05 ns on hold, HOLD_SLACK_MARGIN 0.1 ns.
- Run: `signoff sim signoff/phosc.toml flow --out build/flow_sim/run`: no `dlygate4sd3_1` cell,
  slack_slow_ns 0.655, slack_fast_ns 0.166.

### No per-corner slack command by the old name

- Symptom: the first `flow/slack.tcl` stopped with `invalid command name "sta::find_corner"`.
- Cause: the OpenSTA in this OpenROAD names its corners scenes, and the internal call is gone.
- Fix: the public command `worst_slack -corner NAME -max` (or `-min`).
- Run: `bash flow/run.sh`: the four slack lines, equal to ORFS's own `finish__timing__setup__ws`
  and `finish__timing__hold__ws` (the worst over both corners).
