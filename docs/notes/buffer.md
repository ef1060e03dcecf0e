# buffer: design notes

Cell `buffer` (`spice/buffer.spice`), ports `VDD VSS IN OUT`, made of two xschem leaves:
`buffer_coupling` (inverter 0, C_0, C_X, C_M, R_F; ports `VDD VSS IN X VM`) and
`buffer_inverters` (inverter 1, its replica, inverters 2 and 3; ports `VDD VSS X VM VMG OUT`).
`spice/buffer.spice` ties the replica's input VMG to its output VM. Benches `benches/buffer.sp`
(R4, R8), `benches/buffer_loop.sp` (row buffer_phase_margin) and `benches/buffer_swing.sp`
(rows buffer_headroom_high, buffer_headroom_low, buffer_straddle, on the running macro).

## The design

IN (ring node A) -> inverter 0 -> in_n -> C_0 -> x; inverter 1 (x -> y) restores the edges,
inverters 2 (y -> z) and 3 (z -> OUT) square them. x's DC comes from VM, the trip of a replica
of inverter 1 whose input is tied to its output, through R_F; C_M holds VM. Since no DC current
flows into x, x's average is VM whatever the ring's duty D, and C_0 against x's own capacitance
couples a fraction alpha of in_n's swing:

    x = VM + alpha * (in_n - <in_n>),   alpha = C_0 / (C_0 + C_X + C_gates)
    x_max = VM + alpha * D * VDD,       x_min = VM - alpha * (1 - D) * VDD

with D the share of the period in_n spends low (A above inverter 0's trip; A's share above vdd/2
is 0.56 to 0.66 in the macro). On the macro x's peak-to-peak is 0.72 to 0.76 of VDD (buffer_swing,
x_max - x_min at the low end). alpha is bounded above by x_max at most VDD + 0.1 V at ff_hot (VM
1.11 V, D up to 0.66) and below by x_min at least 0.2 V under V_M (which lies 46 to 102 mV under
VM) at the largest D; at ff_hot x spans 0.53 to 1.89 V (VDD 1.89 V), 0.47 V under V_M at least.
Inverter 0 sees C_0 in series with the rest of x's capacitance, about 0.08 pF (0.30 pF in
series with the 0.10 to 0.12 pF that alpha implies), which keeps its share of the supply small; R_F (4.9 Mohm) times C_0 + C_X + x's gates is 1.87 us at ff_hot (resistors and MIM low),
against a budget of 1.5 us (three half-periods at 1 MHz).

Parking (R8). Once IN stops, x relaxes to VM with R_F*C. VM is 46 to 102 mV above inverter 1's
trip (MNR twice as long as MN1), so a parked y sits low (0.11 to 0.19 V), z high and OUT low;
OUT falls if it was high and never rises. With IN stopped low OUT was already low and y rises
only to its parked level, under inverter 2's trip. The offset is 4.8 sigma of the replica's
mismatch against inverter 1 at ss_cold (20 draws, `signoff sim` of a scratch deck of the two
inverters, `--samples 20`: mean 46 mV, sigma 10.6 mV, least 27 mV; 3 sigma with MNR at L = 3).

The self-biased inverter is the replica. Its loop (gate to output, tied) sees C_M, 0.10 pF, and
R_F to x; C_M puts the unity gain at 16 to 40 MHz, far under the devices' parasitic poles.

| device | size | why |
|---|---|---|
| MP0 / MN0 | pfet_01v8 1.5/0.15, nfet_01v8 0.42/0.5 | inverter 0: swings in_n rail to rail at 60 MHz, ss_cold, into about 0.08 pF while IN sits at the ring's 0.39 to 0.53 V low level; MN0 long enough to conduct little there; its gates are the ring node's only load (3.2 to 3.6 fF); it keeps R_F's current out of the ring (failure 1 of the first design) |
| C0 | cap_mim_m3_1 12 x 12 um, 0.30 pF; top plate on in_n, bottom (metal3) on x | alpha 0.72 to 0.76 against C_X and x's gates |
| CX | cap_mim_m3_1 7 x 7 um, 0.10 pF; top plate on x, bottom on VSS | with C0's bottom plate and the gates, sets alpha |
| CM | cap_mim_m3_1 7 x 7 um, 0.10 pF; top plate on VM | holds VM; sets the replica loop's unity gain |
| RF1..RF48 | res_high_po_0p35, L = 105 um each, 4.9 Mohm | R_F from VM to x, 48 straight segments the layout folds between two dummies |
| MP1 / MN1 | pfet_01v8_lvt 0.55/1, nfet_01v8 0.42/2 | inverter 1: lvt lifts V_M to 0.85 to 1.01 V; MP1 a quarter of 1/2's gate area (failure 5) |
| MPR / MNR | pfet_01v8_lvt 0.55/1, nfet_01v8 0.42/4 | replica of inverter 1, its nfet twice as long: VM above V_M (parking) |
| MP2 / MN2 | pfet_01v8_lvt 1/0.35, nfet_01v8 0.42/2 | inverter 2, trip above V_M; MN2 not longer (failure 4) |
| MP3 / MN3 | pfet_01v8 1/0.15, nfet_01v8 0.42/0.15 | output inverter into the route and the counter's clock buffer (20 fF) |

## Layout

`layout/buffer_coupling.tcl` and `layout/buffer_inverters.tcl` (`make layout`, after the core)
write `build/layout/buffer_coupling.gds` and `buffer_inverters.gds`. Both: Magic DRC 0 (full
rules), LVS matching the schematic (`signoff extract` with a scratch configuration of kind analog
under build/ listing both cells).

| cell | size (w x h) um | contents |
|---|---|---|
| buffer_coupling | 43.6 x 128.3 (5,631 um2 by its bounding box) | R_F: 50 segments 0.83 um apart (dummies 0 and 49, both ends on VSS), strapped in turn at the bottom and the top; above them inverter 0 (top left), C0, CX, CM |
| buffer_inverters | 19.0 x 6.9 (136 um2) | one column a device pair, pfet over the nfet turned over, gates met on m1, outputs on m2: replica, inverter 1, inverter 2, inverter 3 |

| cell | port | layer | place (um, from the cell's lower left) |
|---|---|---|---|
| buffer_coupling | VSS | m1 | rail along the bottom edge, y 0 to 0.6 (label at 21.8, 0.3) |
| buffer_coupling | VDD | m1 | rail along the top edge, y 127.4 to 128.0 (label at 21.8, 127.7) |
| buffer_coupling | IN | m2 | left edge, y 115.3 |
| buffer_coupling | VM | m2 | right edge, y 111.0 |
| buffer_coupling | X | m3 | right edge, y 111.8 |
| buffer_inverters | VSS | m1 | rail along the bottom edge, y 0 to 0.6 |
| buffer_inverters | VDD | m1 | rail along the top edge, y 6.0 to 6.6 |
| buffer_inverters | VMG | m2 | left edge, y 2.8 |
| buffer_inverters | X | m3 | left edge, y 2.8 |
| buffer_inverters | VM | m3 | left edge, y 4.1 |
| buffer_inverters | OUT | m2 | right edge, y 2.8 |

The level above joins VM to VMG and VM and X between the cells. Inside buffer_coupling, VSS also
runs up an m2 spine over dummy 0 (to inverter 0's source and a tap beside it) and an m4 spine at
the right edge (to the bottom plates of CX and CM).

## Figures

Buffer bench: `signoff sim signoff/phosc.toml buffer --corner C`. IN is a ring-shaped wave from
vlow = 0.5 V (the macro's ring low level, a parameter of the deck) to vdd, OUT carries 20 fF.
Edges are counted from 1 us (IN starts at 0.5 us) to the end: IN = OUT at every corner, 9 / 19 /
47 / 110 / 270 at 0.2 / 1 / 5 / 20 / 60 MHz; held high and low 0 / 0; stop_high and stop_low
6 / 6; OUT parked at 0.001 to 0.07 mV in all four stopped cases. In the first 0.5 us after IN
starts, OUT lost 4 of 30 edges at 60 MHz, ss_cold (failure 7), none elsewhere.

| corner | crowbar parked uA (high / low) | VM = x parked V | y parked V | i_avg 1 / 20 / 60 MHz uA | t_d 60 MHz ns | R_F*C at x us | settle from power-up us | OUT parks after stop us | c_in fF | i_in_high pA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.41 / 4.43 | 0.996 | 0.142 | 3.51 / 7.58 / 16.2 | 3.12 | 2.40 | 5.12 | 5.66 | 3.43 | 1.8 |
| ss_cold | 2.16 / 2.14 | 0.894 | 0.107 | 1.55 / 5.88 / 14.4 | 4.13 | 3.00 | 7.35 | 8.20 | 3.24 | 2.2 |
| ss_hot | 2.83 / 2.84 | 0.940 | 0.141 | 2.27 / 6.55 / 15.4 | 4.43 | 3.11 | 5.91 | 7.89 | 3.40 | 3.0 |
| ff_hot | 7.50 / 7.56 | 1.109 | 0.188 | 7.71 / 11.3 / 19.5 | 2.60 | 1.87 | 2.98 | 3.76 | 3.61 | 1.3 |

Loop: `signoff sim signoff/phosc.toml buffer_loop --corner C` (IN low and high give the same
figures: the replica does not see IN).

| corner | pm_deg | ugf_mhz | DC loop gain dB | VM V |
|---|---|---|---|---|
| tt | 100.2 | 27.3 | 36.7 | 0.996 |
| ss_cold | 100.3 | 16.4 | 37.6 | 0.894 |
| ss_hot | 100.3 | 16.6 | 36.8 | 0.940 |
| ff_hot | 100.8 | 39.8 | 33.9 | 1.109 |

Swing on the running macro: `signoff sim signoff/phosc.toml buffer_swing --corner C` (67 s at tt
on one thread). Highest buffer node less VDD (row at most 0.1 V), lowest node (at least -0.1 V),
straddle (at least 0.2 V), each the worst of the three points; x's range and the ring's duty and
low level at the low end (pt1) and at the fmax codes (pt3).

| corner | over_vdd_v | under_vss_v | straddle_v | V_M V | x pt1 V | x pt3 V | duty pt1 / pt3 | ring low pt1 / pt3 V |
|---|---|---|---|---|---|---|---|---|
| tt | 0.031 | -0.059 | 0.472 | 0.924 | 0.445 to 1.783 | 0.447 to 1.741 | 0.61 / 0.58 | 0.469 / 0.399 |
| ss_cold | 0.030 | -0.059 | 0.459 | 0.847 | 0.374 to 1.679 | 0.384 to 1.617 | 0.59 / 0.56 | 0.465 / 0.387 |
| ss_hot | 0.025 | -0.052 | 0.443 | 0.880 | 0.438 to 1.715 | 0.426 to 1.651 | 0.62 / 0.58 | 0.528 / 0.451 |
| ff_hot | 0.032 | -0.057 | 0.476 | 1.006 | 0.531 to 1.888 | 0.519 to 1.864 | 0.66 / 0.61 | 0.505 / 0.442 |

Macro at tt with this buffer: `signoff sim signoff/phosc.toml supply --corner tt`, supply_current
64.5 uA (at most 80; 61.0 in CI's run with the first buffer, on the extracted core as here);
`count --corner tt` count_error 0.568 counts, RING and FOUT edges equal in all three windows
(110, 221, 334); `startup --corner C` 0.525 / 0.206 / 0.074 / 0.264 counts at tt / ss_cold /
ss_hot / ff_hot (at most 1), RING and FOUT edges equal (79 / 29 / 39 / 47). The buffer's share of the supply at the
top of the span (about 20 MHz) is the bench's i_avg_20mhz: 7.6 uA at tt (budget 10 uA); 11.3 uA
at ff_hot.

## Failures

1. **x beyond the rails (R22, R34).** Symptom: with the first design (C_0 2.33 pF from in_n to x,
   R_F 1.2 Mohm from y to x) x ran from 0.52 to 2.49 V at tt and from 0.66 to 2.66 V at ff_hot on
   the running macro (scratch deck of the three operating points, `signoff sim` at tt and
   ff_hot). Cause: C_0 coupled nearly all of in_n's swing, and R_F held x's average at y's,
   D*VDD with D 0.56 to 0.66, not at the trip. Fix: R_F from the replica's trip, C_0 0.30 pF
   against C_X and the gates, R_F 4.9 Mohm.
2. **in_n short of VDD at 60 MHz.** Symptom: with inverter 0 at 1/0.3 and 0.5/0.3 and IN's low
   level at the macro's 0.47 V, OUT gave 103 of 300 edges at 60 MHz, tt (`buffer --corner tt`);
   in_n rose only to 1.05 V. Cause: MN0 half on at 0.47 V against a weak MP0, into the new
   0.08 pF. Fix: MP0 1.5/0.15, MN0 0.42/0.5.
3. **A's load 5.6 fF.** Symptom: c_in_ff 5.57 at tt with MP0 2/0.15 and MN0 0.42/1. Cause: gate
   area and MP0's overlap, doubled by inverter 0's gain. Fix: 1.5/0.15 and 0.42/0.5, 3.2 to 3.6 fF.
4. **z 0.32 V under VSS.** Symptom: z reached -0.32 V at 60 MHz, tt (scratch deck of the buffer
   at 60 MHz). Cause: MN2 at 0.42/8 (weak for a trip 0.3 V over V_M) put 14 fF of channel on z,
   which y's falls pulled down. Fix: MN2 0.42/2 (parking no longer rests on inverter 2's skew):
   -0.09 V in that deck, -0.05 to -0.06 V on the macro.
5. **y past the rails.** Symptom: y reached VDD + 0.10 V at tt and VDD + 0.13 V at ss_cold at
   60 MHz (scratch deck), and under_vss_v read -0.1006 V at the fmax point on the macro at tt
   (`buffer_swing --corner tt`), with MP1 at 1/2. Cause: x's edges coupled into y through MP1's
   and MN1's channel (8 fF in triode) against y's 12 fF. Fix: MP1 and MPR 0.55/1: y within
   0.03 V of VDD and 0.06 V of VSS.
6. **No unity gain in the replica's loop.** Symptom: buffer_loop at tt found no crossing; T stayed
   at 8 to 9.5 dB from 1 to 60 GHz. Cause: VM carried only the drains and R_F's near end, so the loop's
   pole lay with the devices' own at GHz. Fix: C_M 0.10 pF on VM: 16 to 40 MHz, pm 100 deg.
7. **First edges lost at 60 MHz, ss_cold.** Symptom: 296 of 300 edges when counted from IN's first
   edge (`buffer --corner ss_cold`); all four in the first 0.2 us. Cause: when IN starts, in_n's
   average falls from VDD to (1 - D)*VDD and x's average with it by alpha*D*VDD, recovering with
   R_F*C; at the start x's highs reach only VM, 46 to 102 mV over V_M, too little for 60 MHz edges
   at ss_cold. Not fixed: the ring never starts at 60 MHz (the macro reaches 17 MHz at ss_cold);
   the bench counts edges from 1 us and prints the first 0.5 us apart (in_edges_start_F,
   out_edges_start_F). The macro's startup row, with its first gate 6 us after power-up, is met.
8. **OUT high after 10 us held high, ss_cold.** Symptom: v_out_held_high_mv 1710 at ss_cold.
   Cause: from power-up x reaches VM with R_F*C, 3 us there, and y parks low only once x is
   within a few mV: 7.3 us to 10 mV. Fix: the held runs last 20 us and read the crowbar over the
   last 2 us.
9. **VM printed as -0.98 V by buffer_loop.** Cause: the bench's vector `vm` is ngspice's
   magnitude function. Fix: renamed.

## Open

- Area: R_F's 4.9 Mohm takes about 42 x 110 um of res_high_po_0p35; the buffer is 5,770 um2 by
  its two bounding boxes (the first buffer, never drawn, had 1.2 Mohm and a 34 um MIM).
- The buffer draws 11.3 uA at 20 MHz and 7.5 uA parked at ff_hot: the replica sits at its trip
  all the time. The 10 uA budget is at tt (7.6 uA).
- Start-up: x settles to VM in 3 to 7.3 us after power-up (10 mV), against 2 to 3.3 us before.

## Buffer bench figures

The buffer bench (`benches/buffer.sp`) drives IN with a wave shaped like ring node A: a fast rise
(4 % of the period), high for 38.5 %, a starved falling ramp (35 %) and low for the rest. IN runs
from vlow (0.5 V, the deck's parameter: the macro's ring low level is 0.39 to 0.46 V at the top
of the span and 0.47 to 0.53 V at the low end, buffer_swing) to vdd, and OUT carries 20 fF. The
supply ramps from 0 in 5 ns and IN starts toggling at 0.5 us. Edges are rising crossings, IN
through (vlow + vdd)/2 and OUT through vdd/2, counted on every simulated point, so a glitch counts.

| figure | meaning |
|---|---|
| in_edges_F, out_edges_F | IN and OUT rising edges from 1 us to the end at F = 0p2mhz (a half-period longer than R_F*C), 1mhz, 5mhz, 20mhz, 60mhz; they must be equal (R4) |
| in_edges_start_F, out_edges_start_F | the same from 0.5 to 1 us, while x's DC moves from its parked level to its level in oscillation |
| i_avg_F_ua | average VDD current of the buffer from 0.5 us to the end, toggling |
| c_in_ff | at 1 MHz, the buffer's load on the ring node: the charge into IN over its rising edge (first 10 % of the 10th period) over the swing |
| i_in_high_pa | at 1 MHz, the mean current into IN while IN is high and flat (0.15 to 0.4 of the period after the rise) |
| t_d_F_ns | delay from IN's last rising edge in the window to OUT's rising edge |
| in_edges_C, out_edges_C | the same for a stopped ring, C = held_high, held_low (IN constant from power-up, 20 us), stop_high, stop_low (5 cycles at 5 MHz, then IN stays high or low, 25 us); OUT must not rise once IN has stopped |
| v_out_C_mv | OUT at the end of each stopped case (R8: parked OUT is low) |
| i_parked_high_ua, i_parked_low_ua | crowbar: average VDD current over the last 2 us with IN held high or low |
| v_x_parked, v_y_parked, v_vm_parked | inverter 1's input and output and the replica's trip, parked |
| t_settle_powerup_us | from power-up to abs(v(vm) - v(x)) under 10 mV, IN held low |
| t_park_stop_us | stop_high: from the stop to OUT falling to its parked low level |
| t_settle_stop_us | stop_high: from the stop to x within 10 mV of its parked value |
| tau_rf_c0_us | R_F*C as seen at x after stop_high, from x's rise toward vm between 0.3 V and 0.1 V under its parked level (budget: at least 1.5 us) |
