# phosc_core's netlist for simulation (Magic): the drawn GDS flattened and extracted with its
# wiring capacitance, parallel devices of equal size merged into one instance with M units.
# Run by `make layout` after layout/core.tcl; layout/netlist.py then writes the subcircuit.
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout ext]
file mkdir $out
cd $out
gds read [file join $root build layout phosc_core.gds]
load phosc_core
flatten phosc_core_flat
load phosc_core_flat
select top cell
extract path $out
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o [file join $out phosc_core_flat.spice] phosc_core_flat
quit -noprompt
