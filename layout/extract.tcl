# A drawn cell's netlist for simulation (Magic): its GDS flattened and extracted with its wiring
# capacitance, parallel devices of equal size merged into one instance with M units.
# Run by `make layout` with CELL set; layout/netlist.py then writes the subcircuit.
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
set out [file join $root build layout ext]
file mkdir $out
cd $out
gds read [file join $root build layout $cell.gds]
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract path $out
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o [file join $out ${cell}_flat.spice] ${cell}_flat
quit -noprompt
