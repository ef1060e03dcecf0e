# phosc_counter: design notes

Block: `rtl/phosc_counter.sv`, placed in the top `rtl/phosc_digital.sv`
(`trim_register.md`). Benches: `benches/logic.sh` (RTL bench
`benches/tb_phosc_digital.sv`, formerly `benches/tb_phosc_counter.sv`),
`benches/bridge.sh` (deck `benches/bridge.sp`, d_cosim on Icarus). Each failure
met: symptom, cause, fix, run.

## Contract

COUNT is the number of FOUT rising edges at which the synchronised gate
(`gate_sync[1]`, as the counting flops see it just before the edge) is high.
The opening edge, the first of them, sets the count to 1 (R1), and the last is
the edge that drops `gate_sync[1]`. COUNT is therefore the number of FOUT
rising edges in the window (t_rise, t_fall] of GATE as seen two edges later,
which is floor or ceil of f*T.

| output | behaviour |
|---|---|
| count[15:0] | edges of the last window, saturating at 65535; 0 while a window is pending |
| done | high while GATE is low and no window is open; then count and ovf are valid |
| ovf | set when a counted edge finds count at 65535; cleared at the next window's start |

A window with no FOUT edge reads COUNT = 0 and OVF = 0, and DONE rises at
GATE's fall: neither the clear nor DONE waits for FOUT (R8).

Operating conditions: GATE high and GATE low each for at least three FOUT
periods while FOUT runs, and rst_n released with GATE low (every FOUT flop's
D then equals its reset value, so the release needs no synchroniser).

## Window handshake

A window is started without FOUT by a two-phase handshake. The flop `req`,
clocked by GATE's rising edge, takes `~ack` ("a new window"). The FOUT-domain
flop `ack` takes `req` at the opening edge ("FOUT has opened it"). While
`pending = req ^ ack` is high, COUNT and OVF read 0 and DONE is `~gate`.
Because `req` is set to `~ack` rather than toggled, any number of windows in
a row without FOUT stay pending. DONE is `~gate & (pending | ~(gate_sync[1] |
gate_dly))`: with FOUT running it rises at the third FOUT edge after GATE
falls, one FOUT period after COUNT's last change; with FOUT held it rises
with GATE's fall.

If FOUT stops after a window's opening edge and before DONE has risen, DONE
stays low after GATE falls until FOUT runs again (DONE then rises at its
third edge) or the next window starts. That window, and every one after it
until FOUT has run three edges with GATE low, reads COUNT = 0 with DONE
rising at GATE's fall.

## Clock-domain crossings

| crossing | scheme |
|---|---|
| gate to gate_sync[1:0] | two-flop synchroniser in the FOUT domain; only gate_sync[1] and gate_dly feed logic |
| req to ack | sampled only at the opening edge, at least two FOUT periods after req changed at GATE's rise; no synchroniser, constrained as a max delay of one FOUT period (16 ns at 60 MHz) |
| ack to req | sampled at GATE's rise; ack changes only at an opening edge, so it is stable when GATE has been low for at least three FOUT periods; same max delay |
| count, ovf, done | combinational from gate, req and FOUT-domain flops; a reader synchronises DONE to its own clock before reading COUNT |

## RTL bench

The counter's checks are the first part of `benches/tb_phosc_digital.sv`, which
drives the top phosc_digital. FOUT periods of 1, 5, 20, 47 and 60 MHz and five
odd periods and duty cycles are each swept over 48 GATE phases (steps of P/48)
with 20 us windows, and over 8 phases with windows of about three periods. The
window length's fraction of a period steps too, so both floor and ceil results
occur. Further cases are 1 ms windows, saturation (65,535 and 65,536 edges,
1.2 ms at 60 MHz), OVF cleared by the next window, FOUT held low or high through
a window, FOUT starting late in a window, FOUT stopping inside a window and
restarting, and reset inside a running window.

The expected COUNT is exact. The bench counts the FOUT rising edges it makes in
(t_rise, t_fall] of GATE, which is the number of edges at which the
synchronised GATE is high, and clips it at 65,535 with OVF set above that. Where
FOUT runs through the whole window, COUNT must also be floor or ceil of T/P.
GATE edges that would fall on a FOUT rising edge are moved by 1 ps, so the
expected count is unique. DONE must fall once, at GATE's rise, and rise once, at
the third FOUT rising edge after GATE's fall, or at GATE's fall when the window
saw no FOUT edge. COUNT and OVF must not change while DONE is high, and must
read 0 just after GATE's rise. The bench uses no random numbers, and all times
are whole picoseconds.

## Window start by a toggled epoch aliases

- Symptom: the first scheme drafted set `req <= ~req` at each GATE rise (a
  one-bit window number). On a copy in /tmp the RTL bench gives
  `failures = 9`, among them `held low, second after a stop inside: count 198,
  expected 0` and `20 MHz starting 30 % into the window: count 65535 ovf 1 just
  after GATE rose`.
- Cause: after two windows in which FOUT opened nothing, the toggle is back at
  the number of the last window FOUT opened, so the stale count shows again
  (R8 fails every second window without FOUT).
- Fix: `req <= ~ack`: the GATE side asks for "not the window FOUT opened
  last", which stays pending through any number of windows without FOUT.
- Run: `bash benches/logic.sh`: `checks = 4702`, `failures = 0`.

## Opening edge taken from the first synchroniser stage

- Symptom: none in simulation (RTL has no metastability); found on reading
  the draft. The opening was `gate_sync[0] & ~gate_sync[1]`, so the first
  stage, which may be metastable, fed the clear of 16 count flops and `ack`.
- Cause: edge detection placed one stage too early.
- Fix: `opening = gate_sync[1] & ~gate_dly`; the opening edge sets the count
  to 1 (R1: the opening edge counts one). Only `gate_sync[1]` and `gate_dly`
  feed logic. Minimum GATE high time is three FOUT periods.
- Run: `bash benches/logic.sh`: `failures = 0` before and after, including the
  48-phase sweeps and the three-period windows at each of ten periods.

## A missing .vvp hangs ngspice

- Symptom: the bridge deck with `sim_args` pointing at a file that does not
  exist ran at 100 % CPU until `timeout 120` killed it (exit 124), printing
  nothing after `Doing analysis`.
- Cause: vvp cannot open the file and the transient never ends (not traced
  further into d_cosim).
- Fix: the deck includes `$ROOT/build/rtl/phosc_counter_built.sp`, a stamp
  that `logic.sh` and `bridge.sh` write after a good build and remove after a
  failed one. A missing stamp stops ngspice at once.
- Run: the deck with the stamp path changed: `Could not find include file`,
  `fatal error in ngspice, exit(1)`, at once.

## Bridge deck: FOUT ended too early

- Symptom: `done_errors = 1`: case 5 (1 MHz, phase 11/12), DONE rose 4084 ns
  after GATE's fall against a bound of three periods (3 us).
- Cause: each FOUT segment ran 178 us, ending two edges after the last
  window's close; DONE waited for the next segment's first edge at 180 us.
- Fix: 179 us of FOUT per segment.
- Run: `bash benches/bridge.sh`: `done_errors = 0`.

## Bridge deck: floor and ceil of f*T off by one

- Symptom: a counter broken to read N-1 (clear at the opening edge, count
  from the next: R1) read 19, 99, 399, 939 in all 24 running windows, but the
  deck printed `missed_counts = 6`.
- Cause: f*T in floating point is sometimes just under the integer
  (1e6 * 20e-6 < 20), so floor(f*T) was 19.
- Fix: f*T rounded to 1e-6 counts before floor and ceil.
- Run: the same broken counter: `missed_counts = 24`; one reading N+1:
  `double_counts = 24`; the counter in the tree: both 0.

## RTL bench: no reset edge

- Symptom: `FAIL reset: done x count x ovf x`.
- Cause: `rst_n` initialised low in its declaration makes no falling edge, so
  no `negedge rst_n` fires and the flops stay x.
- Fix: `rst_n` starts high and is driven low at 10 ps.
- Run: `bash benches/logic.sh`: `failures = 0`.

## Check of the bridge deck against R7

With `adc_bridge in_low=0.5 in_high=1.3` and default delays (a copy in /tmp),
the deck prints `double_counts = 24` (1 MHz: count 40 for f*T = 20; 47 MHz:
1270 for 940), as R7 describes. With `in_low = in_high = 0.9 V` and 10 ps
delays: `double_counts = 0`, `err_max_counts = 0`.
