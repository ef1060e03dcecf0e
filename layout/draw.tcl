# Paint, via and device helpers of the layout scripts, coordinates in um; each script sets
# ::prefix, which names the device cells it generates, before it draws.

proc um {v} { format %.3fum $v }
proc r {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# magic wants 0.03 um of metal beyond each via type on one side; its via4 is the 1.18 um contact
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.2; sq m3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }
proc v4 {x y} { sq m4 $x $y 0.6; sq m5 $x $y 0.8; sq via4 $x $y 0.6 }
proc tap {diff cont x1 y1 x2 y2} {
    r $diff $x1 $y1 $x2 $y2
    r $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    r li [expr {$x1+0.04}] [expr {$y1+0.12}] [expr {$x2-0.04}] [expr {$y2-0.12}]
    r viali [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    r m1 [expr {$x1+0.09}] [expr {$y1+0.12}] [expr {$x2-0.09}] [expr {$y2-0.12}]
}
proc ptap {x1 y1 x2 y2} { tap psd psc $x1 $y1 $x2 $y2 }
proc ntap {x1 y1 x2 y2} { tap nsd nsc $x1 $y1 $x2 $y2 }
# an inner net's name, kept by the extraction for the benches' probes
proc netlabel {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# a kit device as a cell of its own, from the kit's generator with key-value arguments, not
# placed; returns the cell's name
set ndev 0
proc dev_cell {type args} {
    incr ::ndev
    set name $::prefix$::ndev
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}
# a kit device centred at (cx, cy)
proc dev {type orient cx cy args} {
    set def [dev_cell $type {*}$args]
    box [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $def $orient child 0 0
}

# The GDS is written before the DRC run: once the full DRC style is loaded, Magic no longer
# writes the high-ohmic poly marker (RPM, 86/20) and res_high_po extracts as plain poly. On any
# DRC error the GDS is deleted, so that make fails. `also` runs after the GDS is written.
proc finish {cell {also {}}} {
    file mkdir [file join $::root build layout]
    cd [file join $::root build layout]
    select top cell
    writeall force $cell
    gds write $cell.gds
    eval $also
    drc style drc(full)
    drc check
    drc catchup
    set nerr [drc list count total]
    puts "$cell: DRC errors $nerr"
    if {$nerr > 0} {
        foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why: [lrange $boxes 0 5]" }
        file delete $cell.gds
    }
    quit -noprompt
}
