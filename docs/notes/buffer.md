# buffer: design notes

Cell `buffer` (`spice/buffer.spice`), ports `VDD VSS IN OUT`, made of two xschem leaves:
`buffer_coupling` (inverter 0, C_0, R_F; ports `VDD VSS IN X Y`) and `buffer_inverters`
(inverters 1 to 3; ports `VDD VSS X Y OUT`). Benches `benches/buffer.sp` (R4, R8) and
`benches/buffer_loop.sp` (row buffer_phase_margin).

## What was built

IN (ring node A) -> inverter 0 -> C_0 -> x; inverter 1 (x -> y) self-biased at its trip
V_M by R_F from y to x; inverter 2 (y -> z, trip skewed above V_M) and inverter 3
(z -> OUT) restore. OUT rises 4 to 7 ns after IN's mid-swing crossing at 5 to 60 MHz;
at 1 MHz and below, with the test wave's slower rise, at or before it.

| device | size | why |
|---|---|---|
| MP0 / MN0 | pfet_01v8 1/0.3, nfet_01v8 0.5/0.3 | input inverter, trip 0.71 to 0.79 V, inside the ring's 0.25 V to VDD swing; its gates (3 fF) are the ring node's only load, and it keeps R_F's current out of the ring (failure 1); L = 0.3 swings in_n fully at 60 MHz, ss_cold (failure 3) |
| C0 | cap_mim_m3_1 34 x 34 um, 2.33 pF; top plate on in_n, bottom (metal3) on x | R_F*C_0 = 2.5 us tt, 1.7 us ff_hot (budget 1.5 us); the bottom plate's substrate capacitance on x costs about 1 % of x's swing |
| RF1..RF8 | res_high_po_0p35, L = 150 um each, 1.2 Mohm in all (about 1 kohm/um) | R_F from y to x, in straight units the layout folds |
| MP1 / MN1 | pfet_01v8_lvt 1/2, nfet_01v8 0.42/2 | self-biased inverter: lvt lifts V_M to 0.83 to 0.97 V (0.65 to 0.7 V with pfet_01v8); long and narrow, so it draws 1.3 to 4.7 uA parked at V_M; x swings about +-0.9 V, so y still swings rail to rail at 60 MHz |
| MP2 / MN2 | pfet_01v8_lvt 1/0.35, nfet_01v8 0.42/8 | restoring inverter, trip 1.16 to 1.54 V, at least 0.3 V above V_M: a parked y holds z high and OUT low; MN2 draws 0.3 to 1 uA parked; lvt pfet has no L = 0.15 bin |
| MP3 / MN3 | pfet_01v8 1/0.15, nfet_01v8 0.42/0.15 | output inverter into the counter's input (a few fF) |

Why no extra rising edge when the ring is slow or stops (R8): once IN stops, x drifts to
V_M with R_F*C_0 and y drifts from a rail to V_M. Coming from VDD, y crosses inverter 2's
trip (above V_M) and OUT falls; coming from 0 V it crosses nothing. Either way OUT ends low
and never rises. The same holds at any slow rate: a half-period longer than R_F*C_0 only
makes OUT fall early (0.2 MHz case). With inverter 0 in front, y is high when IN is high,
so this needs inverter 2's trip above V_M; in the first design (no inverter 0) it was below.

## Buffer bench at the four corners

Command: `signoff sim signoff/phosc.toml buffer --corner C` (run again after the bench's
hold_v fix, docs/notes/corners.md, with the same figures). IN: ring-shaped wave
0.25 V to vdd, 5 fF on OUT. Every case had IN edges = OUT edges: 10 / 20 / 50 / 120 / 300 at
0.2 / 1 / 5 / 20 / 60 MHz; 0 / 0 held high and low; 6 / 6 for stop_high and stop_low;
OUT parked at 0.001 to 0.07 mV in all four stopped cases.

| corner | crowbar parked (held high / low) uA | V_M (x = y parked) V | i_avg 1 / 20 / 60 MHz uA | t_d 60 MHz ns | R_F*C_0 at x us | settle from power-up us | OUT parks after stop us | c_in fF | i_in_high pA | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.32 / 3.32 | 0.899 | 1.68 / 4.03 / 9.16 | 5.05 | 2.47 | 2.51 | 2.10 | 2.9 | 0.9 | 16.1 s |
| ss_cold | 1.60 / 1.60 | 0.833 | 1.29 / 3.50 / 8.04 | 6.62 | 3.21 | 3.23 | 2.49 | 2.7 | 0.7 | 16.0 s |
| ss_hot | 2.15 / 2.16 | 0.864 | 1.38 / 3.68 / 8.29 | 6.60 | 3.18 | 3.26 | 2.73 | 2.9 | 0.9 | 15.2 s |
| ff_hot | 5.68 / 5.69 | 0.968 | 2.90 / 5.45 / 11.4 | 4.54 | 1.72 | 1.98 | 1.62 | 3.1 | 1.4 | 19.1 s |

Ring + buffer (scratch decks `build/ring_work/rb_bench.sp`, `rb_bench2.sp`, ideal sinks with
a 0.25 V knee, I_R = 0.5, 1, 2, 9, 20 uA, all four corners): A's and OUT's rising edges
equal in every run once OUT's window is shifted by the buffer delay (20 ns); with both
windows the same, ss_hot read 65 / 66 and 56 / 55, an A edge on one side of a window edge
and its OUT edge on the other. A's low level is unchanged by the buffer, f falls by 0.5 to
0.6 % uniformly (ring notes).

## Loop gain of the self-biased inverter

The bench `buffer_loop` breaks R_F's loop at the self-biased inverter's gate with a series
source between x (R_F and C_0) and the gate, so the loop keeps its own operating point, and
takes T = -v(x)/v(gate) from an `.ac` run. The gate's impedance is far above that of x (a few
tens of fF against C_0 = 2.33 pF), so the break is accurate to well under 1 %. IN is held low,
then high; with IN high, in_n sits on MN0 and the margin is about 3 degrees lower.

| corner | pm_deg (IN low / high) | ugf_mhz | DC loop gain dB | V_M V |
|---|---|---|---|---|
| tt | 82.2 / 78.9 | 1.15 | 36.3 | 0.899 |
| ss_cold | 83.3 / 80.2 | 0.78 | 36.3 | 0.833 |
| ss_hot | 83.8 / 81.2 | 0.76 | 35.5 | 0.864 |
| ff_hot | 82.7 / 79.4 | 1.52 | 35.6 | 0.968 |

Run: `signoff sim CONFIG buffer_loop --corner C`, one corner at a time, schematics, with a
configuration that adds the two leaves to `signoff/phosc.toml`'s cells.

The loop is close to one pole (R_F with C_0) times a DC gain of about 36 dB; higher poles take
the remaining 8 to 12 degrees at the unity-gain frequency.

## Two leaves (no failure)

Symptom: the loop of R_F could not be broken from a bench, since ngspice cannot insert a source
inside a subcircuit and the bench must not copy the buffer's sizes. Fix: the one leaf was
split at x into `buffer_coupling` and `buffer_inverters`, and `buffer` became the SPICE level
above them. The flattened netlist is the same as before: 17 devices with equal models, sizes and
nets (compared device by device after flattening both, x and y mapped to the parent's nets),
and the buffer bench at tt printed the same 42 figures with either netlist.

1. **C_0 on the ring node fed R_F's current into the ring.** First design: C_0 (30 x 30,
   then 34 x 34 um) straight from IN to x, R_F = 1.2 Mohm, inverter 2 skewed low, OUT from
   inverter 2. The buffer bench passed everywhere (ideal source on IN). With the ring
   driving it (`rbx.py CORNER "[(34,0,1200)]"`): f shifted -8.4 % at 1 uA, +0.3 % at 2 uA,
   -2.5 % at 9 uA (tt); the ring's bow rose from 1.59 to 2.34 % (tt) and 1.72 to 2.71 %
   (ff_hot); at ff_hot, 1 uA, A swung only 0.99 to 1.89 V, so RING never crossed vdd/2
   (1 edge against 98 on OUT, `rb_bench.sp`). Cause: R_F carries (V_y - V_x)/R_F, about
   1 uA, and with C_0 much larger than x's own capacitance all of it flows through C_0 into
   A, as large as I_R at the low end. For any resistor restoring x the injected current is
   about alpha^2*dV_A/R_F (alpha = C_0/(C_0 + C_x)); with R_F*C_0 >= 1.5 us that is
   alpha^2*dV_A*C_0/1.5 us: 1.4 uA for 2.3 pF. Fix: inverter 0 between IN and C_0 (item 3).
   The bench now prints the load on IN (c_in_ff, 2.7 to 3.1 fF) and the current fed back
   into IN while it is high (i_in_high_pa, 0.7 to 1.4 pA).
2. **A small swing at x missed edges.** Tried before inverter 0: C_0 = 5 x 5 um on IN,
   C_X = 12 x 12 um from x to VSS, R_F = 2.4 Mohm (`bufvar.sh a CORNER c0=5 cx=12 lrf=300`
   with an earlier version of the scratch generator). The ring was unharmed (f -9 % uniformly, bow unchanged)
   but x swung only 0.2 V: OUT lost edges at 20 and 60 MHz (ss_cold: 5 of 300 at 60 MHz)
   and gained one at 1 MHz, ss_cold. Dropped.
3. **Missing edges at 60 MHz, ss_cold, with a long inverter 0.** Inverter 0 at W/L = 0.42/1
   and 1/1: OUT 282 of 300; in_n rose only to 1.44 V in the ring's starved fall (scratch
   `b60.sp`). Fix: L = 0.3 (0.5/0.3, 1/0.3): 300 of 300 at every corner.
4. **Inverter 2's pfet: no model.** pfet_01v8_lvt at L = 0.15 has no bin ("could not find a
   valid modelname"). Fix: L = 0.35.
5. **Crowbar.** With MN2 at L = 4 the parked current was 6.9 uA at ff_hot; L = 8 gives 5.7 uA.
6. **R_F*C_0 below budget at ff_hot.** C_0 = 30 x 30 um: 1.38 us at ff_hot. Fix: 34 x 34 um:
   1.72 us (the MIM was cheaper in area than more of R_F).
7. **The R_F*C_0 figure read 0.61 us.** The first formula took x's decay as toward V_M;
   after a stop x relaxes toward y's rail. Fixed: tau = dt/ln((y_a - x_a)/(y_b - x_b)).

## Open

- Structure: the brief's buffer is C_0, the self-biased inverter and one restoring stage;
  this one adds inverter 0 in front of C_0 and makes the restoring stage two inverters (to
  keep OUT rising with IN). Without inverter 0 the buffer spoils the ring's linearity and,
  at ff_hot and 1 uA, its swing (failure 1); meeting R_F*C_0 >= 1.5 us with C_0 on the
  ring would need R_F of 15 Mohm or more, or 200 fF or more of extra load on A.
- OUT lags A's mid-swing crossing by 4 to 7 ns (5 to 60 MHz; at 1 MHz and below it leads
  by up to 29 ns with the bench's slow test rise).
  A count bench that compares RING and FOUT edges in one window (R4) can read one apart
  when a window edge falls inside that delay; allow for it there.
- Dynamic supply at 60 MHz is 8 to 11.4 uA (ff_hot); at the top of the working span
  (about 20 MHz) 3.5 to 5.5 uA, inside the 10 uA buffer budget.

## Buffer bench figures

The buffer bench (`benches/buffer.sp`) drives IN with a wave shaped like ring node A: a fast rise
(4 % of the period), high for 38.5 %, a starved falling ramp (35 %) and low for the rest, so IN is
high 58 % of the period at mid-swing as the ring is. IN runs from 0.25 V (the ring's low level,
held up by the starving mirror) to vdd, and OUT carries 5 fF (the counter's input). The supply
ramps from 0 in 5 ns and IN starts toggling at 0.5 us. Edges are rising crossings from 0.5 us to
the end of each run, IN through (0.25 + vdd)/2 and OUT through vdd/2, counted on every simulated
point, so a glitch counts.

| figure | meaning |
|---|---|
| in_edges_F, out_edges_F | IN and OUT rising edges at F = 0p2mhz (a half-period longer than R_F*C_0), 1mhz, 5mhz, 20mhz, 60mhz; they must be equal (R4) |
| i_avg_F_ua | average VDD current of the buffer over the window, toggling |
| c_in_ff | at 1 MHz, the buffer's load on the ring node: the charge into IN over its rising edge (first 10 % of the 10th period) over the swing |
| i_in_high_pa | at 1 MHz, the mean current into IN while IN is high and flat (0.15 to 0.4 of the period after the rise), which is R_F's current fed back through C_0 into the ring node; it must stay well under I_R = 1 uA |
| t_d_F_ns | delay from IN's last rising edge in the window to OUT's rising edge (negative at 0.2 MHz, where OUT flips once x crosses the trip, before IN reaches mid-swing) |
| in_edges_C, out_edges_C | the same for a stopped ring, C = held_high, held_low (IN constant from power-up), stop_high, stop_low (5 cycles at 5 MHz, then IN stays high or low); OUT must not rise once IN has stopped |
| v_out_C_mv | OUT at the end of each stopped case (R8: parked OUT is low) |
| i_parked_high_ua, i_parked_low_ua | crowbar: average VDD current over the last 2 us with IN held high or low (the self-biased inverter at its trip) |
| v_x_parked, v_y_parked | the self-biased inverter's input and output when parked |
| t_settle_powerup_us | from power-up to abs(v(y) - v(x)) under 10 mV, IN held low |
| t_park_stop_us | stop_high: from the stop to OUT falling to its parked low level |
| t_settle_stop_us | stop_high: from the stop to x within 10 mV of its parked value |
| tau_rf_c0_us | R_F*C_0 as seen at x after stop_high, from x's rise toward y between V_M - 0.5 V and V_M - 0.2 V (budget: at least 1.5 us, three half-periods at 1 MHz) |
