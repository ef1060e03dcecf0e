# phosc_analog (Magic): the drawn core, bias, offset DAC and buffer placed and joined by straight strips.
# Run from the project root by `make layout` after the cells' own scripts; writes build/layout/phosc_analog.gds and its LEF.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]

source [file join $root layout draw.tcl]
# the macro's strips join at computed midpoints: every coordinate on the 0.01 um grid, so that
# overlapping strips leave no slivers
proc um {v} { format %.2fum [expr {round($v*100)/100.0}] }
# via stack from one metal up to another at (x, y)
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} { v$k $x $y }
}
# a macro pin is a rectangle of metal at the edge
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# a cell's ports in its schematic's order
proc ports_of {cell file} {
    set f [open $file]
    set text [read $f]
    close $f
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} { return $ports }
    }
    error "no .subckt $cell in $file"
}

# size and port boxes (um, layer) of a cell read from its GDS
proc cell_info {cell ports} {
    load $cell
    box 1um 0 1um 0
    set u [lindex [box values] 0]
    select top cell
    set ::bbox($cell) [lmap v [box values] {expr {double($v)/$u}}]
    foreach p $ports {
        if {[catch {findlabel $p}]} { error "$cell: no label $p" }
        set b [lmap v [box values] {expr {double($v)/$u}}]
        select area labels
        set layer [lindex [setlabel layer] 0]
        select clear
        set ::port($cell,$p) [list {*}$b $layer]
    }
}

# place a cell with its lower left corner at (x, y); its ports then in macro coordinates
proc place {cell inst x y ports} {
    lassign $::bbox($cell) x1 y1 x2 y2
    set dx [expr {$x-$x1}]
    set dy [expr {$y-$y1}]
    box [um $dx] [um $dy] [um $dx] [um $dy]
    getcell $cell child 0 0
    identify $inst
    set ::at($inst) [list $x $y [expr {$x+$x2-$x1}] [expr {$y+$y2-$y1}]]
    foreach p $ports {
        lassign $::port($cell,$p) a b c d layer
        set ::pin($inst,$p) [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}] $layer]
    }
}
proc metal {layer} { return [string index [string map {metal m} $layer] end] }

# a strip of a metal between two points, w wide (a horizontal or vertical run)
proc run {layer x1 y1 x2 y2 w} {
    set h [expr {$w/2.0}]
    if {$y1 == $y2} { r $layer $x1 [expr {$y1-$h}] $x2 [expr {$y1+$h}] } else { r $layer [expr {$x1-$h}] $y1 [expr {$x1+$h}] $y2 }
}
proc mid {inst p} {
    lassign $::pin($inst,$p) x1 y1 x2 y2
    return [list [expr {round(($x1+$x2)*50)/100.0}] [expr {round(($y1+$y2)*50)/100.0}]]
}
proc level {inst p} { metal [lindex $::pin($inst,$p) 4] }

set cells {buffer_coupling buffer_inverters bias offset_dac phosc_core}
foreach c $cells {
    gds read [file join $out $c.gds]
    set ports($c) [ports_of $c [file join $root [expr {$c eq "phosc_core" ? "spice/phosc_core.spice" : "build/xschem/$c.spice"}]]]
    cell_info $c $ports($c)
}
proc width {c} { lassign $::bbox($c) x1 - x2 -; expr {$x2-$x1} }

# floorplan: the core at the left, a channel for the supply straps and the ring node, the buffer's
# coupling cell, then a column of the offset DAC, bias and, level with the coupling cell's X and
# VM, the inverters; a strip of risers at the right edge. y0 keeps the 1.6 um m5 strips over the
# cells' bottom rails inside the outline.
set y0 1.0
set core_w [width phosc_core]
set xs_vss [expr {$core_w+1.6}]
set xs_vdd [expr {$core_w+3.8}]
set xa [expr {$core_w+6.2}]
set xc [expr {$core_w+8.0}]

# the buffer level as drawn: the coupling cell at its origin, the inverters 4 um to its right,
# level with its X and VM ports, joined there; placed in the macro as xbuf
load buffer
edit
place buffer_coupling xcoupling 0 0 $ports(buffer_coupling)
lassign $at(xcoupling) - - xc2 yc2
lassign [mid xcoupling X] - yx
set yi [expr {$yx - ([lindex $port(buffer_inverters,X) 1]-[lindex $bbox(buffer_inverters) 1])}]
place buffer_inverters xinverters [expr {$xc2+4.0}] $yi $ports(buffer_inverters)

# X on m3 straight across; VM (m2 from the coupling, m3 into the inverters) joined to the
# replica's gate VMG on an m2 riser in the gap
lassign [mid xcoupling X] x1 yx
lassign [mid xinverters X] x2 -
run m3 $x1 $yx $x2 $yx 0.4
netlabel x metal3 [expr {($x1+$x2)/2}] $yx
lassign [mid xcoupling VM] x1 yvm
lassign [mid xinverters VMG] x2 yvmg
lassign [mid xinverters VM] - yvm3
set xr [expr {$xc2+2.8}]
run m2 $x1 $yvm $xr $yvm 0.4
run m2 $xr $yvm $xr $yvm3 0.4
run m2 $xr $yvmg $x2 $yvmg 0.4
v2 $xr $yvm3
run m3 $xr $yvm3 $x2 $yvm3 0.4
netlabel vm metal2 $xr [expr {($yvm+$yvm3)/2}]

load phosc_analog
edit
place phosc_core xcore 0 $y0 $ports(phosc_core)
box [um $xc] [um $y0] [um $xc] [um $y0]
getcell buffer child 0 0
identify xbuf
foreach inst {xcoupling xinverters} {
    lassign $at($inst) a b c d
    set at($inst) [list [expr {$a+$xc}] [expr {$b+$y0}] [expr {$c+$xc}] [expr {$d+$y0}]]
    foreach key [array names pin $inst,*] {
        lassign $pin($key) a b c d layer
        set pin($key) [list [expr {$a+$xc}] [expr {$b+$y0}] [expr {$c+$xc}] [expr {$d+$y0}] $layer]
    }
}
set xc2 [lindex $at(xcoupling) 2]
set yc2 [lindex $at(xcoupling) 3]
set xcol [expr {$xc2+4.0}]
place offset_dac xoffset $xcol $y0 $ports(offset_dac)
place bias xbias $xcol [expr {[lindex $at(xoffset) 3]+3.0}] $ports(bias)
set yi [lindex $at(xinverters) 1]
if {[lindex $at(xbias) 3] > $yi-2.0} { error "floorplan: bias (top [lindex $at(xbias) 3]) runs into the inverters ($yi)" }
set top [expr {max($yc2, [lindex $at(xcore) 3], [lindex $at(xinverters) 3])+4.0}]
set col_right [expr {max([lindex $at(xoffset) 2], [lindex $at(xbias) 2], [lindex $at(xinverters) 2])}]
set xe [expr {$col_right+1.5}]
set xn [expr {$xe+2.2}]
set xd [expr {$xn+2.0}]
set xv [expr {$xd+2.0}]
set right [expr {$xv+2.0}]

# supply straps (m4) down the channel, joined to the core's spines by m5 and to the coupling
# cell's rails by m1 run out into the channel
run m4 $xs_vss 0 $xs_vss $top 1.2
run m4 $xs_vdd 0 $xs_vdd $top 1.2
foreach {n xs} [list VSS $xs_vss VDD $xs_vdd] {
    lassign [mid xcore $n] x y
    set y [expr {$y-($n eq "VDD" ? 3.0 : 1.0)}]
    v4 $x $y
    v4 $xs $y
    run m5 $x $y $xs $y 1.6
}
foreach {n xs} [list VSS $xs_vss VDD $xs_vdd] {
    lassign [mid xcoupling $n] x y
    run m1 [expr {$xs-0.3}] $y $x $y 0.6
    stack $xs $y 1 4
}

# the column's rails: m1 out past the column's right edge, up to m5, back across the coupling
# cell to the channel's straps
set rails {}
foreach inst {xoffset xbias xinverters} {
    foreach {n xs} [list VSS $xs_vss VDD $xs_vdd] {
        lassign [mid $inst $n] x y
        set y [expr {max($y, 0.8)}]
        run m1 $x $y [expr {$xe+0.3}] $y 0.6
        stack $xe $y 1 5
        run m5 $xs $y $xe $y 1.6
        v4 $xs $y
        lappend rails $y
    }
}

# ring node: from the core's A pad on m5 across to the channel, along it on m4 to the coupling
# cell's IN on m2. It is no pin (R43: a chip's wiring on it would slow the ring past the trim's
# range); the label RING names it in the extraction for the benches' probes, v(xdut.ring). It does
# not rise over the ring itself, whose nodes it would couple to.
lassign [mid xcore A] xa0 ya0
lassign [mid xcoupling IN] - yin
run m5 $xa0 $ya0 $xa $ya0 1.6
v4 $xa $ya0
run m4 $xa $ya0 $xa $yin 0.6
stack $xa $yin 2 4
run m2 $xa $yin [expr {$xc+0.3}] $yin 0.4
netlabel RING metal4 $xa [expr {($ya0+$yin)/2}]

# a port's stub out to a riser at x, raised to m4
proc out {inst p x} {
    lassign [mid $inst $p] x0 y
    set l [level $inst $p]
    run m$l $x0 $y [expr {$x+0.3}] $y 0.4
    stack $x $y $l 4
    return $y
}

# NREF from bias to the offset DAC on an m4 riser
set y1 [out xoffset NREF $xn]
set y2 [out xbias NREF $xn]
run m4 $xn $y1 $xn $y2 0.6
netlabel NREF metal4 $xn [expr {($y1+$y2)/2}]

# D from the offset DAC up its riser, over the top of the core on m5 and down the core's D spine,
# which runs on out of the core's top edge
set ydt [expr {[lindex $at(xcore) 3]+2.4}]
set y1 [out xoffset D $xd]
run m4 $xd $y1 $xd $ydt 0.6
v4 $xd $ydt
lassign [mid xcore D] x y
run m4 $x $y $x $ydt 0.6
v4 $x $ydt
run m5 $x $ydt $xd $ydt 1.6
netlabel D metal5 [expr {($x+$xd)/2}] $ydt

# IBIAS on m2 to the right edge
lassign [mid xbias IBIAS] x y
run m2 $x $y $right $y 0.4
pin IBIAS m2 [expr {$right-0.6}] [expr {$y-0.2}] $right [expr {$y+0.2}]

# FOUT on m2 to the right edge
lassign [mid xinverters OUT] x y
run m2 $x $y $right $y 0.4
pin FOUT m2 [expr {$right-0.6}] [expr {$y-0.2}] $right [expr {$y+0.2}]

# VSG: from the sensing FET's m5 pad out to the left edge
lassign [mid xcore VSG] x y
run m5 0 $y $x $y 1.6
pin VSG m5 0 [expr {$y-0.8}] 1.6 [expr {$y+0.8}]

# supply pins at the top of the straps; code pins straight down to the bottom edge
pin VSS m4 [expr {$xs_vss-0.6}] [expr {$top-1.2}] [expr {$xs_vss+0.6}] $top
pin VDD m4 [expr {$xs_vdd-0.6}] [expr {$top-1.2}] [expr {$xs_vdd+0.6}] $top
foreach {inst ps} {xcore {G[5] G[4] G[3] G[2] G[1] G[0]} xoffset {O[6] O[5] O[4] O[3] O[2] O[1] O[0]}} {
    foreach p $ps {
        lassign [mid $inst $p] x y
        if {[level $inst $p] != 2} { error "$inst $p: code pins are expected on m2" }
        run m2 $x 0 $x $y 0.4
        pin $p m2 [expr {$x-0.2}] 0 [expr {$x+0.2}] 0.6
    }
}

# the outline is the cells' and strips' bounding box: the pins reach its four edges
foreach inst {xcore xcoupling xinverters xoffset xbias} {
    puts [format "  %s at %.2f, %.2f to %.2f, %.2f" $inst {*}$at($inst)]
}
puts [format "phosc_analog: %.2f x %.2f um, %.0f um2" $right $top [expr {$right*$top}]]

finish phosc_analog {lef write phosc_analog.lef -hide}
