# starve_mirror: design notes

Cell: `xschem/starve_mirror.sch` (ports VDD VSS IN S1 S2 S3 VCAS VKEEP), drawn inside the core by
`layout/core.tcl` (procedures `mirror`, `cascode`, `biaslines`). Its rows are on the running drawn
macro at the top of the span, offset 0, gain 63 (`benches/stack_margin.sp`): cascode_margin,
ring_floor, fall_current, bias_ripple.

## The design as it stands

A cascoded nfet diode at IN takes the gain array's current I_R; three cascoded outputs S1 to S3
sink it from the ring stages' nfet sources. While a stage's nfet is off its keeper (drain VDD,
gate VKEEP) feeds S, which then rests at the keeper's clamp, under the level at which the next
stage's pull-up takes over (the takeover level, VDD less the pull-up's V_SG at I_R). The stack
needs that clamp at least V_DSAT(bottom) + V_DSAT(cascode) + 0.1 V, and ring_floor needs RING's
low level at least 0.15 V under the takeover level. The cell makes both of its bias lines from
copies of I_R, so they follow I_R, process, temperature and VDD; neither needs an op-amp.

| device | size | why |
|---|---|---|
| MBD, MB1..MB3 (bottom) | nfet 24/12, two fingers | V_DSAT 0.168 V (ss_cold) to 0.237 V (ff_hot) at the top of the span, so that the cascode fits under the clamp; 288 um2 of gate each for 1/f noise and matching |
| MCD, MC1..MC3 (cascode) | nfet 8/0.5, two fingers | V_DSAT 0.075 to 0.099 V |
| MK1..MK3 (keeper) | nfet_01v8_lvt 4/0.5 | carries I_R while its stage is off; off at the falls' level of S |
| MNK | nfet 3/12 | an uncascoded 1/8 copy of the bottoms (gate IN): the VKEEP generator's current, I_R/8 |
| MPT | pfet_01v8_hvt 3/0.35 | the ring's pull-up (24/0.35) at 1/8 of its width and current: its gate C sits at the takeover level |
| MKR | nfet_01v8_lvt 32/0.5, eight fingers | the keeper's own fingers at I_R/8, 1/64 of the keeper's current density |
| RK1, RK2 | res_high_po_0p35, L 13 each | a drop of I_R/8 * RK added to MKR's step |
| CK | MIM 30 x 16.5 um (1.0 pF) | VKEEP's decoupling |
| MNV | nfet 3/12 | a second uncascoded 1/8 copy of the bottoms: VCAS's current, I_R/8 |
| MPD, MPE | pfet_01v8 2/4 | a long pfet mirror that copies MNV's current into MCR within a few % under mismatch (item 13) |
| MCR | nfet 1/16 | VCAS diode; 1 um wide to keep narrow-width V_T out of X (item 12) |
| CV | MIM 30 x 16.5 um (1.0 pF) | VCAS's decoupling |

VKEEP. One branch carries I_R/8 (MNK) through MKR (source C, gate G, drain VKEEP), RK (G to
VKEEP) and MPT (gate C, drain G). MPT must carry I_R/8, so C settles at VDD less the pull-up's
V_SG at the pull-up's current density, the takeover level; MKR sets G = C + V_GS(MKR); VKEEP = G -
I_R/8 * RK. A keeper carrying I_R then clamps S at

    VKEEP - V_GS(MK) = C - I_R/8 * RK - (V_GS(MK at I_R) - V_GS(MKR at I_R/8)).

The loop C -> MPT -> G -> MKR -> C is negative feedback with one high-impedance node, G: its
operating point is defined. MKR's step (its fingers at 1/64 of the keeper's current density)
gives most of the distance, and holds it at the low end of the span; RK adds a part in
proportion to I_R (item 6 says why not more).

VCAS. MNV's I_R/8 runs through the pfet diode MPD; MPE copies it into the diode MCR. X, the
bottoms' drains, sits at V_GS(MCR) - V_GS(cascode): two regular nfets at current densities in a
fixed ratio, so X follows the bottoms' V_DSAT over process and temperature (59 to 81 mV above it
at the four corners, below). There is no stable zero state: with VCAS at 0 the diode cascode MCD
is off, IN rises, and MNV turns MPD and MPE on.

### Figures

`signoff sim signoff/phosc.toml stack_margin --corner C` on the drawn macro (configured netlists),
drawing of commit 03380f2:

| corner | cascode_margin (mV): least of bottoms, cascodes | ring_floor (V) | fall_current (%, signed) | bias_ripple (mV): VCAS, VKEEP | s_fall_v (V) | X3 - V_DSAT(bottom) (V) | takeover, RING low (V) | f (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 67.2: 67.2, 233.0 | 0.189 | 0.082, +0.082 | 1.99: 0.90, 1.99 | 0.858 | 0.068 | 0.755, 0.566 | 20.9 |
| ss_cold | 58.0: 58.0, 131.8 | 0.173 | 0.086, +0.086 | 1.82: 0.86, 1.82 | 0.733 | 0.059 | 0.591, 0.418 | 15.9 |
| ss_hot | 67.7: 67.7, 152.0 | 0.198 | 0.069, +0.069 | 1.61: 0.71, 1.61 | 0.762 | 0.069 | 0.710, 0.512 | 17.3 |
| ff_hot | 80.0: 80.0, 318.0 | 0.209 | 0.078, +0.078 | 2.09: 0.91, 2.09 | 0.981 | 0.081 | 0.943, 0.734 | 28.3 |

Limits: cascode_margin at least 50 mV, ring_floor at least 0.15 V, fall_current at most 1 %,
bias_ripple at most 5 mV. s_fall_v is the mean S3 level while RING falls from 0.9 vdd to vdd/2;
the stack and noise benches hold S there (correction to R23).

Crossings (the corners of docs/notes/corners.md and two more; the same drawing and bench: B, C,
F, G by `--at` on a corner, D and E from a scratch configuration that includes
`signoff/phosc.toml` and adds those two corners):

| crossing | process, temperature, supply, resistors and capacitors | cascode_margin (mV): bottoms, cascodes | ring_floor (V) | fall_current (%) | bias_ripple (mV) |
|---|---|---|---|---|---|
| A | ss, 0 C, 1.89 V, high | 61.2: 61.2, 307.9 | 0.175 | 0.083 | 1.80 |
| B | ff, 70 C, 1.71 V, low | 76.3: 76.3, 149.8 | 0.207 | 0.072 | 2.13 |
| C | ff, 0 C, 1.89 V, low | 69.1: 69.1, 312.8 | 0.186 | 0.078 | 2.41 |
| D | ss, 0 C, 1.71 V, low | 60.8: 73.9, 60.8 | 0.181 | 0.097 | 2.37 |
| E | ff, 70 C, 1.89 V, high | 60.5: 60.5, 340.9 | 0.202 | 0.074 | 1.61 |
| F | ff, 0 C, 1.71 V, low | 65.5: 65.5, 137.3 | 0.184 | 0.100 | 2.43 |
| G | ss, 70 C, 1.89 V, high | 70.9: 70.9, 328.5 | 0.200 | 0.083 | 1.55 |

Mismatch (`--samples 10` on the same bench at tt, the drawing): cascode_margin 60.0 to 72.0 mV,
ring_floor 0.169 to 0.196 V, VCAS 0.982 to 0.999 V. The fall_current figure is no guide there:
the bench's replicas draw their own mismatch, so it reads their spread (0.4 to 9.2 % over 6
samples), not the mirror's.

Supply (R41): the floor headroom at ss_cold is 0.173 V at 1.71 V and 0.175 V at 1.89 V (`signoff
sim signoff/phosc.toml stack_margin --corner ss_cold --at vdd=1.89`, crossing A): it moves 2.3 mV
for the 0.18 V step, against the third of it (60 mV) that R41 allows. The clamp follows VDD
through C.

The macro around it, same drawing: transfer (`signoff sim signoff/phosc.toml transfer --corner C`)
nonlinearity 0.101 / 0.072 / 0.243 / 0.307 % FS, zero_scale 4.30 / 2.58 / 3.50 / 7.29 MHz, span
11.87 / 9.61 / 9.79 / 15.01 MHz at tt / ss_cold / ss_hot / ff_hot; startup 0.036 / 0.214 / 0.018
/ 0.138 counts; supply_current 67.3 uA at tt (65.4 before: +3 I_R/8 in the generators, -1 uA
from bias); fmax 28.4 MHz at ff_hot. A scratch copy of the noise bench with the new ports and S
held at 0.858 V read 33.1 uV rms at tt on the schematic (not a row's figure; the bench is the
ring's).

### Drawing

In `phosc_core` above the gain array: the bottoms in two rows (row A  D 1 2 3, row B  3 2 1 D,
common centroid as before) at the left, 54.6 x 32.4 um; the generators right of them (x 57 to 82):
MNK, MCR, MKR, MNV, then MPT, MPD and MPE in one nwell with its tap, each terminal out on m1 to
one m2 column a net (VDD, C, G, VKEEP, VCAS, IN, PD), and RK right of the columns. Two substrate
taps keep every nfet within 15 um of one (LU.2). The two MIMs lie over the
bottoms' left half (the generators' columns leave no room for 1 pF beside them), bottom plates
joined and tied to the mirror's VSS line, top plates out on m4 to the VCAS and VKEEP columns.
The cascodes and keepers stand under the ring stages as before; VCAS reaches their gates on an m1
bar, VKEEP on an m2 line. A substrate tap over the cascodes keeps the ring's nfets within 15 um of
one (LU.2). Labels for the benches' probes: IN, S1 to S3, VCAS, VKEEP (nets of the core) and
xstarve_XD, xstarve_X1 to X3 (the mirror's own nets), so that `v(xdut.xcore.xstarve.x1)` names
the same net on the schematic and on the drawing. Core 86.45 x 136.41 um, 11,793 um2 (limit
12,000); `make layout` DRC 0; `signoff extract signoff/phosc_core.toml phosc_core`: circuits match
uniquely. The core is 13.2 um taller than before, and the macro with it: 236.71 x 141.41 um,
33,474 um2 (31,584 before; its VCAS strip from bias is gone).

## Failures: symptom, cause, fix

### 1. Outputs collapsed each cycle: the ring ran fast and bowed
- Symptom: the first macro transfer at tt gave 15.4 to 49.5 MHz and +5.6 % FS; S fell to 0.1 V
  every cycle.
- Cause: with its stage's nfet off, an output has nowhere to take I_R from; the bottom device
  went into triode and its C_gd was charged from the ring node.
- Fix: the keepers.

### 2. A regular-V_T keeper clamped too low
- Symptom: keepers of nfet_01v8 4/0.5 bowed the transfer -2.42 % FS at tt.
- Cause: the clamp sat far under X + V_DSAT(cascode); the cascodes went deep into triode.
- Fix: lvt keepers. Their clamp still did not keep the old stack in saturation (item 5).

### 3. The ring starts slowly from its operating point
- Symptom: in the transfer bench the first RING edge came at 8.9 us.
- Cause: at the DC operating point the keepers carry part of I_R and the ring grows slowly from
  its equilibrium.
- Fix (benches): transients start with `.ic` on the ring node. From VDD = 0 the ring starts by
  itself (row startup, every corner).

### 4. Noise: small bottom devices
- Symptom: bottoms of 1.5/8 gave 17 uV rms each of the noise row.
- Cause: the mirror's 1/f noise is referred to V_SG by gm * n * R_S / G.
- Fix: large bottoms (12/16 then, 24/12 now).

### 5. Cascodes and bottoms short of saturation in oscillation (R23, R35, R39)
- Symptom: cascode_margin on the drawn macro -67 mV at tt, -11 at ss_cold, -29 at ss_hot, -161 at
  ff_hot (CI's sign-off run of 8df1343), with bottoms 12/16, cascodes 4/1 and keepers on VCAS.
- Cause: the bottoms' V_DSAT (0.26 to 0.41 V) and the cascodes' left no room under the ring's
  floor bound, and a VCAS shared by cascodes and keepers fixed the cascode's V_DS at
  V_GS(cascode) - V_GS(keeper).
- Attempts that failed (scratch decks on the schematic, `signoff sim ... --schematic`):
  1. Bottoms 48/12 with cascodes 16/1 met the margins (43 to 67 mV) but not the area budget.
  2. Bottoms 24/8, cascodes 6/0.5, ideal VCAS and VKEEP: the margins fit only with VCAS in a
     window 44 mV wide with the same centre at every corner.
  3. The same with VCAS and VKEEP from nfet diodes at a fixed 1 uA: the diodes spread 80 to 90 mV
     over the corners; VCAS left the window, and VKEEP, highest at slow process, missed ring_floor
     at ss_cold.
  4. Self-biased lvt cascodes (gates on IN): X sat 0.09 to 0.12 V too low; 74 of the 100 mV
     needed at ff_hot.
- Fix: the design above: 24/12 bottoms and 8/0.5 cascodes, VKEEP referred to VDD through the
  pull-up's replica, VCAS from a diode fed by a copy of I_R.

### 6. A clamp set mostly by RK made the transfer bow
- Symptom: with MKR 4/0.5 and RK 4 x L 30, every stack row was met on the drawn macro (margin 72.6
  to 101.4 mV, ring_floor 0.203 to 0.246 V), but the transfer's nonlinearity rose to 0.50 % FS
  at tt and 0.81 at ss_cold (`signoff sim signoff/phosc.toml transfer --corner C`, drawing of
  6e5b33e), against 0.18 and 0.16 before.
- Cause: RK's drop follows I_R, so at the low end of the span the clamp stood only about 0.1 V
  under the takeover level; the ring's law changed shape over the span.
- Fix: most of the distance from MKR's V_GS step, which holds over the span: MKR at 1/64 of the
  keeper's density and RK 2 x L 15. On the schematic at ss_cold (`transfer --schematic`, scratch
  sizes) the nonlinearity read -1.19 % FS (MKR 4/0.5, RK 120), -0.64 (16/0.5, 60), -0.44
  (32/0.5, 30), -0.22 (64/0.5, no RK), while ring_floor at ss_cold fell with the step's share:
  0.206, 0.198, 0.189, 0.179 V in a scratch deck of the mirror and the ring at a fixed I_R.
  32/0.5 with RK 30 (now 26, item 12) is the compromise. On the drawing: 0.07 % FS at ss_cold,
  0.31 at ff_hot (above).

### 7. The X tracks crossed the mirror's VSS riser
- Symptom: `layout/netlist.py` refused the core's extraction ("ports with no device or
  capacitor: VSS"): VSS was one net with X2 and X3.
- Cause: the narrower mirror put its VSS riser (m2, at its right edge) left of the X2 and X3
  risers, so their m2 tracks crossed it.
- Fix: the VSS riser on m3, joined by vias to the VSS track and the upper tap.

### 8. The taller core put the macro's strips on the buffer's rails
- Symptom: `make layout` on the macro: 14 met5.2 errors in the channel; by its coordinates the
  core's VDD jumper also lay over the inverters' VSS rail.
- Cause: the core grew 13 um; its A pad and VDD pin, and with them the macro's m5 strips to the
  channel, rose to the height of the buffer's rails.
- Fix (core.tcl): A's pad on an m4 drop 3 um under the cascodes, VDD's pin 7 um under them.

### 9. The ring's nfets lost their substrate tap
- Symptom: LU.2 (n-diffusion more than 15 um from a p-tap) at the three ring nfets, in the
  macro's DRC.
- Cause: the taller mirror moved its upper tap away from the ring.
- Fix: a tap strip over the cascodes, joined to the mirror's upper tap by an m4 drop.

### 10. The takeover sweep took minutes on the schematic
- Symptom: `stack_margin --schematic` spent over 7 minutes in its DC sweep.
- Cause: 951 points of the whole macro schematic.
- Fix: a sweep in 20 mV steps, then one in 1 mV steps around the crossing.

### 11. The stack and noise benches held S at the wrong level
- Symptom: held at the keeper's clamp, the keepers conducted and the benches no longer read I_R
  (noise 623 uV rms).
- Cause: the request was wrong (correction to R23): the mirror sets the timing during the falls.
- Fix: `stack_margin` prints s_fall_v, the level to hold S at (0.857 V at tt, 0.981 at ff_hot).
  The stack and noise benches are the ring's (`benches/stack.sp`, `benches/noise.sp`). A scratch
  copy of the noise bench with the new ports and S at 0.858 V read 33.2 uV rms at tt on the
  schematic (not a row's figure).

### 12. The cascodes lost their margin at slow process with resistors low
- Symptom: with MCR 0.5/8 and RK 2 x L 15, all four corners were met, but crossing D (ss, 0 C,
  1.71 V, resistors and capacitors low) read cascode_margin 30.0 mV (cascodes; bottoms 100 mV).
- Cause: resistors low raise I_R at the top of the span a third (13.1 against 9.9 uA at
  ss_cold), which lowers the takeover level and raises the bottoms' V_DSAT; and X stood 104 mV
  above V_DSAT at D but 78 mV at F (ff, 0 C, same I_R): the narrow diode's (W 0.5) V_T moves with
  process unlike the cascodes' 4 um fingers.
- Fix: MCR 1 um wide (1/15.5, the same ratio at twice the width: X - V_DSAT 76 against 68 mV at D
  and F in a scratch deck of the mirror and ring at a fixed I_R), set about 20 mV lower, and RK
  2 x L 13: on the drawing the least margin over the corners and crossings became 59.4 mV
  (bottoms, ss_cold) and D's 61.2 mV. MCR is 1/16 since item 13.

### 13. VCAS spread under mismatch
- Symptom: `signoff sim signoff/phosc.toml stack_margin --corner tt --samples 6` on the drawing
  (MCR 1/15.5 fed by MPV, an hvt 3/0.35 copy of MPT): VCAS 0.974 to 1.074 V against 0.996
  without mismatch, and the bottoms' margin 51.8 to 134.9 mV.
- Cause: MPV and MPT, small short pfets, copy I_R/8 with about 10 % of random error, and MCR (in
  strong inversion) turns it into 0.23 V per unit of ln I.
- Fix: VCAS's current from its own uncascoded 1/8 output (MNV) through a long pfet mirror (MPD,
  MPE 2/4), MCR 1/16 to keep X where it was: VCAS 0.982 to 0.999 V over 10 samples, margin 60.0
  to 72.0 mV; the supply rises 0.9 uA at tt.
