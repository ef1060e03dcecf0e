# Layout of phosc_analog and phosc_core

Every block of the macro is drawn by a short Magic script of its own (`layout/CELL.tcl`; the
core's is `layout/core.tcl`), and `layout/macro.tcl` places them into `phosc_analog`. `make layout`
runs them in the order of the Makefile's `DRAWN` list, each writing `build/layout/CELL.gds` and
printing its Magic DRC count, then extracts the cells of `MERGED` (the offset DAC, the core and the
macro) into the netlists the sign-off simulates. The leaves' own notes give their drawings:
bias.md, offset_dac.md, buffer.md.

## The macro

`layout/macro.tcl` reads the five cells' GDS, finds each port from its label, and places them:
the core at the left, an 8 um channel with the VSS and VDD straps (m4) and the ring node's riser,
the buffer level `buffer` (the coupling cell with the inverters 4 um to its right, level with its
X and VM ports, joined there on m2 and m3), and above the offset DAC and bias a column under the
inverters; a strip at the right edge holds the risers of NREF and D (VCAS and VKEEP are made inside the core since the stack was rebalanced, docs/notes/starve_mirror.md). Strips run on m5 over
the cells and on m4 in the channel and the right strip; no cell has metal 5 of its own, and the
core's VSG and A are raised to m5 pads for the macro (core.tcl; A on an m4 drop under the cascodes, starve_mirror.md item 8). There is no router.

| instance | cell | lower left (um) | size (um) |
|---|---|---|---|
| xcore | phosc_core | 0, 1 | 86.45 x 136.41 |
| xbuf | buffer (xcoupling, xinverters) | 94.45, 1 | 67.26 x 128.43 |
| xoffset | offset_dac | 142.31, 1 | 82.0 x 62.79 (82.25 x 62.92 with the taps' implant) |
| xbias | bias | 142.31, 66.93 | 67.8 x 12.0 |
| whole macro | phosc_analog | 0, 0 | 234.27 x 141.42 (33,131 um2) |

(Sizes read from `build/layout/phosc_analog.gds` as `make layout` wrote it at the commit of this
issue's sign-off run.)

| net | route |
|---|---|
| VSS, VDD | m4 straps down the channel, the macro's pins at their top ends; m5 jumpers to the core's spines; each cell's m1 rails run out past its right edge (or into the channel) and rise to m5 straps back to the channel |
| A (RING) | the core's m5 pad, m5 to the channel, m4 along the channel to the buffer's IN (m2 stub); labelled RING, no pin (R43) |
| D | offset DAC's right edge, m4 riser, m5 over the top of the core to the core's D spine run out of its top edge |
| NREF | bias to offset DAC on an m4 riser at the right |
| VSG | the core's m5 pad to the left edge |
| G[5:0], O[6:0] | m2 from each cell's bottom pin to the bottom edge |
| IBIAS, FOUT | m2 to the right edge |

The pins, from the LEF that Magic writes (`build/layout/phosc_analog.lef`):

| pin | layer | place (um) |
|---|---|---|
| VSG | m5 | left edge, y 103.3 to 104.9 |
| VSS, VDD | m4 | top edge, x 87.5 to 88.7 and 89.7 to 90.9 |
| G[5] to G[0] | m2 | bottom edge, x 9.0 to 57.2 at 9.55 pitch |
| O[6] to O[0] | m2 | bottom edge, x 151.3 to 209.0 at 9.55 pitch |
| IBIAS | m2 | right edge, y 68.1 to 68.5 |
| FOUT | m2 | right edge, y 112.7 to 113.1 |

The macro's instances carry the schematic's names (xcore, xbias, xoffset, xbuf with xcoupling and
xinverters), and the nets that the benches probe are labelled (RING, NREF, D at the top; x and vm
in the buffer level; in_n, y, z and the core's IN, XD, X1 to X3, S1 to S3 in their cells), so the
flat extraction names them as the sign-off names a probe such as `v(xdut.xcore.x1)`
(xcore_X1).

The area is 31,584 um2 against an aim of 25,000: the column right of the buffer is as wide as the
offset DAC (84.7 um) and stands empty between bias and the inverters, and the coupling cell's R_F
(48 segments of 105 um) takes 5,600 um2. No tighter plan was drawn.

### Failures

**Ring frequency 4 % under the model's.** Symptom: with the macro first drawn, model_agreement
read 6.27 % FS at tt (`signoff sim signoff/phosc.toml model --corner tt`), the transistors' transfer
4 % below the model's at every point. Cause: the model's ring deck runs the core with the buffer's
leaves, and the macro adds its own wiring to the ring node: 13.6 fF more on RING than the core's
A carries (29.9 against 16.3 fF), with RING rising on m5 over the middle ring stage. Fix: RING
leaves by the channel's riser rather than over the ring (27.0 fF), and the model's ring deck loads
A with the macro's route, read from the extraction in the sign-off's netlist (RING of the macro
less A of the core and IN of the coupling cell). The same run then read 0.47 % FS.

**Probes not found in the macro's extraction.** Symptom: buffer_swing gave no value on the drawn
macro: "no such vector as v(xdut.xbuf_xcoupling_in_n)". Cause: the sign-off turns a probe
`v(xdut.xbuf.xcoupling.in_n)` into the extraction's name, `xbuf_xcoupling_in_n`, and the flat
extraction had only Magic's generated names for unlabelled nets. Fix: the macro's instances carry
the schematic's names and the probed nets are labelled in their cells; `layout/netlist.py` keeps
a path's '/' as '_'.

**RING a pin of the macro (R43).** Symptom: the design review found that 6 fF of a chip's wiring
on the RING pin would push the trim's gain code at ss_cold past its range (58 of 60 on the macro
of 8df1343, whose own route had already slowed the ring about 4 %). Cause: RING was the ring node
itself, wired straight to the top edge on m4. Fix: RING is no pin; the ring node runs on m4 only
as far as the buffer's IN, and its label RING names the net in the extraction, where the benches
probe it as `v(xdut.ring)` (and start the transients with `.ic v(xdut.ring)`). The LEF that
`make layout` writes has no RING pin. The shorter strip left the macro's span where it was:
macro_span 12.52 MHz at tt (`signoff sim signoff/phosc_analog.toml macro --corner tt`, before the
stack was rebalanced).

**DRC at vias to metal 5.** Symptom: the first macro had 27 Magic DRC errors, via4 width and
metal 5 width among them. Cause: Magic's via4 contact type is drawn as the 1.18 um contact area,
not the 0.8 um cut, and coordinates that were not on the 0.01 um grid left slivers between
overlapping strips. Fix: via4 drawn 1.2 um square with metal 5 1.6 um, every coordinate rounded
to 0.01 um; the core's m5 pads are 2 um square for metal 5's minimum area. DRC 0.

## The core

`layout/core.tcl` (Magic, `make layout`) draws `phosc_core` from the kit's device
generators and writes `build/layout/phosc_core.gds`. `layout/extract.tcl` then extracts the
flattened GDS with its wiring capacitance and parallel devices merged, and `layout/netlist.py`
writes it as the subcircuit `build/layout/phosc_core_merged.spice`, the netlist the sign-off
simulates (the `extracted` key of the core in both configurations; see "Simulated netlist"). It sources `layout/gain_array.tcl`,
places the cell `gain_dac` that `gain_array` draws, and reads that cell's size and port
positions from its labels at run time. Placement and wiring are straight strips drawn by
the script; there is no router. `layout/png.py` draws `docs/layout_core.png` from the GDS.

## Floorplan

Coordinates in um, origin at the lower left corner of the cell.

| block | devices | position (x, y) | size (w x h) |
|---|---|---|---|
| gain array (`gain_dac`) | pfet diode and 121 gain units, 283 lvt 0.84/8 units, code switches | 0, -0.1 | 81.5 x 70.3 |
| starving mirror, bottom devices | MBD, MB1 to MB3 (W 24 L 12, two fingers each) in two rows, the two 1 pF MIMs of VCAS and VKEEP over their left half | above the gain array, at the left | 54.6 x 32.4 |
| the mirror's bias lines | MNK, MNV, MCR, MKR, MPT, MPD, MPE, RK1, RK2 (docs/notes/starve_mirror.md, Drawing) | right of the bottom devices | about 25 wide |
| cascodes and keepers | MCD, MC1 to MC3 (W 8 L 0.5, two fingers), MK1 to MK3 (lvt, W 4 L 0.5) | under the ring stages | |
| sense | M_IS (W 16 L 4, 4 fingers) and R_S (4 x L 13) | 1.5, 92.0 | 35.4 x 18.3 |
| ring | three stages at 10 um pitch, MIM over each pfet | 44.2, 99.9 | 28.7 x 21.4 |
| spines | m4 strips VSS, VDD, IN, D right of the gain array | 82.3, 0.3 | 4.2 x 122.8 |
| whole cell | | 0, -0.1 | 86.45 x 136.41 (11,793 um2) |

The blocks sit 0.5 um above the gain array, whatever its height; the table holds for
the gain array of this build. They sit on top of it because beside it the cell would
exceed the 0.012 mm2 area target. The gain array's D, OUT, VDD and VSS ports lie on its right
edge; an m3 strip from each port and one from each block meet on a vertical m4 spine
per net.

| port | layer | place |
|---|---|---|
| VDD, VSS, D | m4 | their spines, near the top |
| VSG | m1 | gate bar of M_IS |
| A | m5 | pad on an m4 drop under the cascodes (starve_mirror.md, item 8) |
| G[5] to G[0] | m2 | over the gain array's pins on its bottom edge |

Inner nets that the benches probe carry labels (no ports), so that the extraction keeps their
names: IN (m3, the strip from the mirror's gate strip to the diode cascode), XD and X1 to X3
(labelled xstarve_XD, xstarve_X1 to X3 on m2, the tracks between the mirror's rows, so that
`v(xdut.xcore.xstarve.x1)` names the same net on the schematic and on the drawing), S1 to S3
(m2, each stage's strap from its cascode and keeper), VCAS and VKEEP. `benches/stack_margin.sp`
reads them.

## Matching

- M_IS is one 6-finger device: four fingers of W 4 (drains on two inner stripes, the
  source on three) between two dummy fingers whose gates and outer stripes are on the
  source, so LVS drops them as shorted.
- R_S is six L 13 segments side by side: the inner four in series (straps alternately at
  the bottom and the top), the outer two dummies with both ends on VSS.
- The bottom devices of the starving mirror are two fingers of W 12 (L 12) each, in two rows in
  the order D 1 2 3 over 3 2 1 D, so the four devices share one centroid. Each row pairs
  two devices on a common source stripe. Row B is turned over and shifted by 1.5 um:
  the drains of both rows meet on m2 tracks between the rows without any stripe of one
  row falling on a stripe of the other. The shift is common to all four devices and
  leaves their centroids together.
- The three ring stages are drawn by one procedure, so the pfet, the nfet, the MIM and
  the wiring from the stage output to the MIM's top plate are the same in each. The
  cascodes and keepers sit under the stages at the same pitch, so S1 to S3 are equal
  vertical strips. The inter-stage strips are not equal: n1 and n2 cross one pitch,
  A returns across two.

## Sign-off

| check | command | result |
|---|---|---|
| Magic DRC, full rules | `make layout` | 0 errors |
| DRC, LVS, extraction, row, fault | `signoff run signoff/phosc_core.toml` (CI, `.ci/run`) | SIGNOFF PASS; area 10,652 um2, wiring 1,739 fF |
| row core_nonlinearity | the same run | tt 0.389, ss_cold 0.382, ss_hot 0.294, ff_hot 1.006 % FS (at most 2) |
| planted fault (a gain unit's gate on the wrong group line) | the same run | caught by lvs: group 4 and 5 unit widths differ from the schematic |

The core bench feeds the core alone from bench sources at its ports (VCAS 1.05 V through
100 kohm, 4 uA into D), so its figures differ from the macro's transfer row, which has the bias
cell and the offset DAC around the core (0.07 to 0.34 % FS in the same CI run).

Extracted wiring on the ring's nodes (the sign-off's netlist, all coupling capacitors
to the node added): n1 14.3 fF, n2 14.4 fF, A 16.5 fF; S1 to S3 2.7 to 2.8 fF. About
7 fF a node sits inside the kit's cells: 4.3 fF that Magic extracts between the MIM's
two plates besides the MIM itself, and 2.7 fF between MP's drain and source stripes.

## Failures

**res_high_po extracted as plain poly.** Symptom: LVS found a res_generic_po where the
schematic has res_high_po. Cause: after `drc style drc(full)` Magic no longer wrote the
RPM layer (86/20), even with the output style set back. Fix: the script writes the GDS
before the DRC run and deletes it when the DRC finds errors.

**Vias short of metal.** Symptom: via.5a and met1.5 errors at every via. Cause: Magic's
via types need 0.03 um more metal than the via type itself on one side. Fix: the via
procedures paint the metals 0.03 um larger than the via.

**Output island too near the MIM.** Symptom: capm.11 on each stage. Cause: the m3
island that carries the output up to the top plate was 0.8 um from the cap; the rule
asks 1.34 um from any other m3. Fix: the island moved 0.7 um further down.

**Area over the target.** Symptom: with the blocks beside the gain array (then 82 um
square) the cell came to about 13,500 um2. Cause: the gain array and the 70 um wide
mirror side by side. Fix: blocks stacked over the gain array, spines on its right
edge: 11,752 um2 then, 10,652 um2 with the present gain array.

**Ring nodes above their wiring estimate.** Symptom: with three equal m3 tracks 0.4 um
apart under the stages, n1, n2 and A carried 16.8 to 18.3 fF of extracted wiring,
against the 5 fF the schematic had held for them (R21). Cause: the tracks ran the whole
row and coupled the nodes to one another by about 8 fF; about 7 fF a node is inside the
kit's MIM and pfet cells. Fix: tracks only as long as each connection, n1 and n2 on one
row and A 1 um away: 14.3 to 16.5 fF. The rest stays open. The core bench at tt
(`signoff sim signoff/phosc_core.toml core --corner tt`, with and without `--schematic`)
gives a span of 11.49 MHz on the extraction against 13.44 MHz on the schematics, which
now carry no wiring at all, and a zero scale of 4.14 against 5.08 MHz. C_N was cut for
5 fF of wiring a node, so about 10 fF a node more than planned is to be taken out of
C_N, and the trim's gain range on the extraction (row trim_gain_code, R21) checked. That was
done: C_N is now 5.4 x 6.57 um (docs/notes/ring.md, item 8), and on the extraction the trim's
gain codes are 54 at ss_cold and 10 at ff_hot (CI's sign-off run; range 3 to 60).

**Sign-off run over 30 minutes.** Symptom: CI's first run on the drawn core took 37.5
minutes (`.ci/run`: the macro's sign-off run 1856 s for its rows and 380 s for its faults);
typ alone ran 997 s, and count 579 s at ss_hot. Cause: the kit's extraction keeps each of the
gain array's 283 units and 104 dummies as its own device, 450 devices in the core against 61
distinct ones, and at the 1 ns step of every frequency bench the time goes into evaluating them.
Fix: `layout/extract.tcl` extracts the flattened GDS with `ext2spice merge conservative`
(parallel devices of equal W and L become one instance of M units: 389 merged), and
`layout/netlist.py` gives each merged instance the kit's `mult` as well as `m`, since the kit
divides its mismatch terms by sqrt(l*w*mult); a merged group thus keeps the spread of the sum of
its units, though the units within a group then share one draw. The drawn array and gain_dac's
schematic stay one device a unit. The sign-off matches that netlist to the schematic (lvs: "168 devices and 12 ports
match") and reads its wiring from it (1,739 fF, the same as its own extraction's). Single runs
(`signoff sim ... --corner C`, four at a time) then took: count at ss_hot 84 s (579 s in CI
before), trim at tt 37 s (157 to 195 s), core at tt 19 s (203 s), with the same counts (count
error 0.675 against 0.674 counts) and trim codes (offset 60, gain 31; error 0.93 against 0.88 %
FS).
CI (`.ci/run`) then took 536 s, and 1107 s once the offset DAC's units were back to one
instance each (docs/notes/offset_dac.md).

**Core row refused with the bias and offset DAC schematics.** Symptom: in CI,
`signoff run signoff/phosc_core.toml` failed core_nonlinearity with "bias, offset_dac has no
layout yet; met on the schematic", although the row was met at every corner. Cause: a
configuration of kind analog judges its rows on extracted netlists only, and the core bench
drew VCAS and the offset current from the bias and offset_dac schematics. Fix: the core bench
feeds the core's ports from bench sources (VCAS 1.05 V through 100 kohm, 4 uA into D, the
values of those cells at tt), and the two cells left the configuration; the next CI run passed
the row at every corner.

**Figures move between runs of the same bench.** Symptom: `make corners MC=1` on a fresh
clone read nonlinearity 0.104 % FS and count_error 0.491 counts at tt, where CI's run of the
same commit read 0.146 and 0.561. Cause: Magic writes the extraction's capacitors in a
different order each time, so ngspice's steps fall differently, and a figure read over 10
periods moves within the scatter that R13's settings leave (0.15 % of f). Fix: none; the figures
in the README are CI's, and the scatter is far inside every limit.
