# schematics: how the leaf cells are drawn and pictured

Cells: the eight leaves in `xschem/` (bias, sense, offset_dac, gain_dac, starve_mirror, ring,
buffer_coupling, buffer_inverters). Pictures: `docs/schematics/CELL.png`, written by
`docs/schematics.sh`.

## Drawing
- VDD is a rail at the top and VSS a rail at the bottom of each drawing; signals run from left to
  right, ports sit where their wires end.
- Mirrors are drawn as mirrors: the diode beside its outputs with one gate line (bias, the
  starving mirror's bottom devices and cascodes, MR and MP in offset_dac, MD and MF in gain_dac).
  A gate line that has to pass other devices runs below or above their pin rows and crosses their
  legs without a junction dot.
- Bulk pins carry a label of their rail, as in the kit's own xschem examples. Other labels name
  ports and long nets only. Inner net names that benches or the layout script use are kept by a
  wire label: S in sense (the stack bench probes it), XD and X1 to X3 in starve_mirror, n1 and n2
  in ring, PB in bias, in_n and z in the buffer.
- The DACs are drawn as a reference block (MN_R, MR and MP; MD and MF) and one slice a bit: the
  code inverter, the pull-up MU and pass device MS, and the group's units, one vector instance a
  group. Slices meet through labels of ports and long nets: VDD, VSS, D, PREF, OUT and the code
  bits O[k] or G[k].
- The reasons for the sizes stay as text beside the devices they concern; stages drawn alike
  (ring, starving mirror, DAC switches) share one note.

## Pictures
`bash docs/schematics.sh` (about 2 s) has xschem write an SVG of a fixed area of each cell
(`xschem -x`, no display), then rsvg-convert turns it into a PNG of at most 1000 px wide and
pngquant cuts it to 32 colours (20 to 75 kB each). It needs `PDK_ROOT`, xschem and the Debian
packages librsvg2-bin and pngquant; text is set in DejaVu Sans (Debian fonts-dejavu-core)
through fontconfig. It makes `$HOME/.xschem` itself and runs with an empty HOME. Each cell's
area, in schematic units, is a line at the end of the script: a redrawn cell that outgrows its
area needs its line changed. Two runs give byte-identical files.

## Netlist comparison of the redraw
Before the redraw each cell was netlisted with the command of the Makefile's `netlist` rule
into `build/schematics/before/` (the same bytes as the `make netlist` output then in
`build/xschem/`), after it into `build/schematics/after/`
(`xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o DIR xschem/CELL.sch`),
and the two were compared by

    netgen -batch lvs "build/schematics/before/CELL.spice CELL" "build/schematics/after/CELL.spice CELL" \
      $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/schematics/lvs/CELL.out

and by a diff of the sorted device lines with continuation lines joined and net names masked.
The `.subckt` and `*.PININFO` lines are identical in all eight.

| cell | netgen | property errors | device lines | inner nets renamed |
|---|---|---|---|---|
| bias | match uniquely | none | 7 equal | none |
| sense | match uniquely | none | 2 equal | none |
| offset_dac | match uniquely | none | 158 equal | OB0..OB6, PG0..PG6 |
| gain_dac | match uniquely | none | 146 equal | GB0..GB5, PG0..PG5 |
| starve_mirror | match uniquely | none | 11 equal | none |
| ring | match uniquely | none | 9 equal | none |
| buffer_coupling | match uniquely | none | 11 equal | rf1..rf7 |
| buffer_inverters | match uniquely | none | 6 equal | none |

The renamed nets were labels on short inner nets (a code inverter's output, a group's gate
line, the nodes between R_F's units); they are now xschem's net1, net2 and so on, mapped one to
one. No bench or layout script names them. The benches were not run for the redraw.

## Traps met
1. ImageMagick's own SVG renderer. Symptom: a trial PNG of starve_mirror had no text ("unable
   to read font"), and the kit's example test_comparator.sch stopped with "vector graphics
   nested too deeply". Cause: ImageMagick draws SVG itself when rsvg-convert is absent, without
   fontconfig's font names. Fix: rsvg-convert (librsvg2-bin).
2. Line width. Symptom: wires were 2.8 px wide in the sense picture and 1.3 px in bias, both at
   one pixel a unit. Cause: xschem sets the line width from the zoom of its first fit of the
   whole drawing, not from the printed area. Fix: `xschem zoom_box` to the area before
   `xschem print svg`.
3. A wire through a pin. Symptom: a test schematic whose gate line ran through a neighbouring
   device's bulk pin netlisted that bulk on the gate net. Cause: xschem joins a pin to any wire
   that passes over it, not only at a wire's end. Fix: gate lines run off the rows of bulk pins,
   through stubs from the gate pins.
