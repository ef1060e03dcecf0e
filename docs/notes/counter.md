# phosc_counter: design notes

Block: `rtl/phosc_counter.sv`. Benches: `benches/logic.sh` (RTL bench
`benches/tb_phosc_counter.sv`), `benches/bridge.sh` (deck `benches/bridge.sp`,
d_cosim on Icarus). Each failure met: symptom, cause, fix, run.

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
