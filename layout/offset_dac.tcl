# offset_dac (Magic): 309 pfet_01v8_lvt 0.5/8 units (MR, MP and the seven binary groups) and 6 spares
# in a common-centroid array inside a dummy ring, the code switches below it, MN_R at the right.
# Run from the project root by `make layout`; writes build/layout/offset_dac.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

# array map, top row first: d MR, f MP, k unit of group MO[k], x spare dummy;
# point-symmetric about the centre unit (group 0) but for one d. Outside the
# centre row, rows pair up (0-1, 2-3 ... from the bottom, 23-24 ... above the
# centre) and share one poly contact, so the two units of a pair share a gate net.
set ::ofs_map {
    ff5d65x
    fd5f65x
    ff6fdff
    fd6fffd
    f6d6f6f
    d6f6f6f
    d4f45ff
    d4f45ff
    fff3645
    ffd3645
    5f6ffdf
    5f6ffdf
    6f5ff6d
    6f5ff6d
    f6f2fd6
    f6f2fd6
    fff66fd
    dff66fd
    fd6f5ff
    ff6d5ff
    6f4f365
    6f4f365
    xd101dx
    563f4f6
    563f4d6
    ff5d6ff
    ff5f6df
    df66ffd
    df66fff
    6df2f6f
    6df2f6f
    d6ff5f6
    d6ff5f6
    fdff6f5
    fdff6f5
    5463dff
    5463fff
    ff54f4d
    ff54f4d
    f6f6f6d
    f6f6d6f
    dfff6df
    ffdf6ff
    x56f5df
    x56d5ff
}

proc ofs_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 or via2 centred at x, y
proc ofs_via {type x y} {
    set h [expr {$type eq "via1" ? 0.13 : 0.14}]
    ofs_rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# n- or p-tap strip with li, mcon and metal1
proc ofs_tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set d nsubdiff; set c nsubdiffcont} else {set d psubdiff; set c psubdiffcont}
    ofs_rect $d $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        set m [expr {($y1 + $y2) / 2.0}]
        ofs_rect $c [expr {$x1 + 0.12}] [expr {$m - 0.085}] [expr {$x2 - 0.12}] [expr {$m + 0.085}]
        ofs_rect locali [expr {$x1 + 0.04}] [expr {$m - 0.085}] [expr {$x2 - 0.04}] [expr {$m + 0.085}]
        ofs_rect mcon [expr {$x1 + 0.12}] [expr {$m - 0.085}] [expr {$x2 - 0.12}] [expr {$m + 0.085}]
        ofs_rect metal1 $x1 [expr {$m - 0.2}] $x2 [expr {$m + 0.2}]
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        ofs_rect $c [expr {$m - 0.085}] [expr {$y1 + 0.12}] [expr {$m + 0.085}] [expr {$y2 - 0.12}]
        ofs_rect locali [expr {$m - 0.085}] [expr {$y1 + 0.04}] [expr {$m + 0.085}] [expr {$y2 - 0.04}]
        ofs_rect mcon [expr {$m - 0.085}] [expr {$y1 + 0.12}] [expr {$m + 0.085}] [expr {$y2 - 0.12}]
        ofs_rect metal1 [expr {$m - 0.2}] $y1 [expr {$m + 0.2}] $y2
    }
}

# a kit device as cell ofs_gN, its instance deleted; returns the cell's name
set ::ofs_n 0
proc ofs_dev {type args} {
    set n ofs_g[incr ::ofs_n]
    box 0 0 0 0
    magic::gencell sky130::$type $n {*}$args
    select cell $n
    set def [instance list celldef $n]
    delete
    cellname rename $def $n
    return $n
}

proc ofs_place {cell x y {orient 0}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell $orient child 0 0
}

proc ofs_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# the units and their stubs to the column lines
proc ofs_units {unitv x0 px nc rows} {
    upvar 1 $unitv unit
    set nr [expr {[llength $rows] / 2}]
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$x0 + $j * $px}]
        set i 0
        foreach {yc o} $rows {
            ofs_place $unit($o) $xc $yc
            if {$j == 0 || $j == $nc - 1 || $i == 0 || $i == $nr - 1} {
                set t x
            } else {
                set t [string index [lindex $::ofs_map [expr {$nr - 2 - $i}]] [expr {$j - 1}]]
            }
            switch -- $t {
                d {set g PREF; set dr PREF}
                f {set g PREF; set dr D}
                x {set g VDD; set dr VDD}
                default {set g $t; set dr D}
            }
            if {$o eq "t" || $i == 0} {
                # gate strip (one per pair) to its line
                set gy [expr {$o eq "t" ? $yc + 0.39 : $yc - 0.39}]
                set gx [expr {$xc + $::ofs_off($g)}]
                ofs_rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.13}] [expr {$gx + 0.2}] [expr {$gy + 0.13}]
                ofs_via via1 $gx $gy
            } elseif {$g ne $pg} {
                error "offset_dac: map lines [expr {$nr - 2 - $i}] and [expr {$nr - 1 - $i}] (0 at the top),\
                    column [expr {$j - 1}], share a poly contact but name gates $g and $pg"
            }
            set pg $g
            # source and drain stubs, the same for every unit
            set sy [expr {$o eq "t" ? $yc - 0.12 : $yc + 0.12}]
            set sx [expr {$xc + $::ofs_off(VDD)}]
            set dx [expr {$xc + $::ofs_off($dr)}]
            ofs_rect metal1 [expr {$xc - 4.26}] [expr {$sy - 0.21}] [expr {$sx + 0.2}] [expr {$sy + 0.21}]
            ofs_rect metal1 [expr {$dx - 0.2}] [expr {$sy - 0.21}] [expr {$xc + 4.26}] [expr {$sy + 0.21}]
            ofs_via via1 $sx $sy
            ofs_via via1 $dx $sy
            incr i
        }
    }
}

# code switch of bit k at xs: MIN, MS, MU, MIP from the bottom, as in the gain array
proc ofs_switch {swv k xc yv yn ys yu yip yb} {
    upvar 1 $swv sw
    set p [expr {$xc + $::ofs_off($k)}]
    set xd [expr {$xc + $::ofs_off(PREF)}]
    set xs [expr {$p - 1.4}]
    set xv [expr {$xs - 1.4}]
    set xg [expr {$xs - 0.8}]
    set xb [expr {$xs + 0.8}]
    ofs_place $sw(t) $xs $yip
    ofs_place $sw(t) $xs $yu
    ofs_place $sw(b) $xs $ys
    ofs_place $sw(n) $xs $yn
    # MIP and MU: source to VDD, gate to O[k]; drains to GB and PG
    foreach yd [list $yip $yu] dl [list $xb $p] {
        ofs_rect metal1 [expr {$xv - 0.2}] [expr {$yd - 0.39}] [expr {$xs - 0.105}] [expr {$yd + 0.03}]
        ofs_via via1 $xv [expr {$yd - 0.18}]
        ofs_rect metal1 [expr {$xs + 0.105}] [expr {$yd - 0.39}] [expr {$dl + 0.2}] [expr {$yd + 0.03}]
        ofs_via via1 $dl [expr {$yd - 0.18}]
        ofs_rect metal1 [expr {$xg - 0.2}] [expr {$yd + 0.19}] [expr {$xs + 0.145}] [expr {$yd + 0.51}]
        ofs_via via1 $xg [expr {$yd + 0.35}]
    }
    # MS: PG over the top, PREF to the right, gate GB from below
    ofs_rect metal1 [expr {$xs - 0.335}] [expr {$ys + 0.39}] [expr {$xs - 0.105}] [expr {$ys + 0.87}]
    ofs_rect metal1 [expr {$xs - 0.335}] [expr {$ys + 0.55}] [expr {$p + 0.2}] [expr {$ys + 0.87}]
    ofs_via via1 $p [expr {$ys + 0.71}]
    ofs_rect metal1 [expr {$xs + 0.105}] [expr {$ys - 0.03}] [expr {$xd + 0.2}] [expr {$ys + 0.39}]
    ofs_via via1 $xd [expr {$ys + 0.18}]
    ofs_rect metal1 [expr {$xs - 0.145}] [expr {$ys - 0.51}] [expr {$xb + 0.2}] [expr {$ys - 0.19}]
    ofs_via via1 $xb [expr {$ys - 0.35}]
    # MIN: source down to the VSS rail, drain GB, gate O[k]
    ofs_rect metal1 [expr {$xs - 0.335}] [expr {$yv + 0.2}] [expr {$xs - 0.105}] [expr {$yn - 0.365}]
    ofs_rect metal1 [expr {$xs + 0.105}] [expr {$yn - 0.365}] [expr {$xb + 0.2}] [expr {$yn + 0.055}]
    ofs_via via1 $xb [expr {$yn - 0.155}]
    ofs_rect metal1 [expr {$xg - 0.2}] [expr {$yn + 0.2}] [expr {$xs + 0.145}] [expr {$yn + 0.49}]
    ofs_via via1 $xg [expr {$yn + 0.345}]
    # local lines: VDD from the ring, GB, and O[k] down to the edge
    ofs_rect metal2 [expr {$xv - 0.15}] [expr {$yu - 0.45}] [expr {$xv + 0.15}] [expr {$yb + 0.2}]
    ofs_via via1 $xv $yb
    ofs_rect metal2 [expr {$xb - 0.15}] [expr {$yn - 0.32}] [expr {$xb + 0.15}] [expr {$yip + 0.03}]
    ofs_rect metal2 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] [expr {$yip + 0.55}]
    return $xg
}

proc offset_dac {} {
    load offset_dac
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    # unit with its gate contact on top (t) or at the bottom (b); switches; MN_R
    set unit(t) [ofs_dev sky130_fd_pr__pfet_01v8_lvt w 0.5 l 8 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set unit(b) [ofs_dev sky130_fd_pr__pfet_01v8_lvt w 0.5 l 8 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
    set sw(t) [ofs_dev sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set sw(b) [ofs_dev sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
    set sw(n) [ofs_dev sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set mnr [ofs_dev sky130_fd_pr__nfet_01v8 w 1 l 20 nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1]

    # columns at the diffusion space; metal2 lines over each column
    set px 8.85
    set nc 9
    set nr 47
    array set ::ofs_off {VDD -3.5 6 -2.8 5 -2.1 4 -1.4 3 -0.7 2 0.0 1 0.7 0 1.4 PREF 2.3 D 3.0}
    set xl 0.5
    set x0 [expr {$xl + 4.85}]
    set xr [expr {$x0 + ($nc - 1) * $px + 4.85}]
    # MN_R upright right of the n-well, its p-tap strip at the right edge
    set cx [expr {$xr + 1.6}]
    set xtp [expr {$cx + 1.6}]
    set xe [expr {$xtp + 0.5}]
    # switch rows from the bottom edge: VSS rail, MIN, MS, MU, MIP, tap ring
    set yv 0.25
    set yn [expr {$yv + 1.05}]
    set ys [expr {$yn + 1.3}]
    set yu [expr {$ys + 1.4}]
    set yip [expr {$yu + 1.3}]
    set yb [expr {$yip + 1.25}]

    # rows: a pair is t then b, 0.78 apart, sharing the poly contact; n-tap
    # rows before rows 15 and 32 keep every p-diffusion within 15 um of a tap (LU.3)
    set rc 22
    set y [expr {$yb + 1.03}]
    set rows {}
    set taps {}
    for {set i 0} {$i < $nr} {incr i} {
        set r [expr {$i - 1}]
        if {$i == 0} {
            set o b
        } elseif {$i == $nr - 1 || $r == $rc} {
            set o t
        } else {
            set o [expr {(($r < $rc ? $r : $r - $rc - 1) % 2) ? "b" : "t"}]
        }
        if {$i > 0} {
            set y [expr {$y + ($o eq "t" ? ($po eq "t" ? 1.325 : 1.33) : 0.78)}]
        }
        if {$i == 15 || $i == 32} {
            lappend taps [expr {$y - 1.33 + 1.065}]
            set y [expr {$y + 0.8}]
        }
        lappend rows $y $o
        set po $o
    }
    set yt [expr {[lindex $rows end-1] + 1.03}]
    set ytop [expr {$yt + 0.45}]

    ofs_units unit $x0 $px $nc $rows

    # n-tap ring and rows to VDD, one n-well for the array and the switches
    ofs_tap n [expr {$xl - 0.25}] [expr {$yb - 0.25}] [expr {$xr + 0.25}] [expr {$yb + 0.25}]
    ofs_tap n [expr {$xl - 0.25}] [expr {$yt - 0.25}] [expr {$xr + 0.25}] [expr {$yt + 0.25}]
    ofs_tap n [expr {$xl - 0.25}] [expr {$yb - 0.25}] [expr {$xl + 0.25}] [expr {$yt + 0.25}]
    ofs_tap n [expr {$xr - 0.25}] [expr {$yb - 0.25}] [expr {$xr + 0.25}] [expr {$yt + 0.25}]
    foreach y $taps {
        ofs_tap n [expr {$xl - 0.25}] [expr {$y - 0.25}] [expr {$xr + 0.25}] [expr {$y + 0.25}]
    }
    ofs_rect nwell [expr {$xl - 0.5}] [expr {$ys - 0.35}] [expr {$xr + 0.5}] $ytop

    # column lines: VDD from ring to ring, the others over the inner rows; in
    # a switch column its own gate line and PREF reach down to the switch
    set ylo [expr {[lindex $rows 2] - 0.5}]
    set yhi [expr {[lindex $rows end-3] + 0.5}]
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$x0 + $j * $px}]
        set x [expr {$xc + $::ofs_off(VDD)}]
        ofs_rect metal2 [expr {$x - 0.15}] [expr {$yb - 0.25}] [expr {$x + 0.15}] [expr {$yt + 0.25}]
        ofs_via via1 $x $yb
        ofs_via via1 $x $yt
        if {$j == 0 || $j == $nc - 1} continue
        set k [expr {7 - $j}]
        foreach n {6 5 4 3 2 1 0 PREF D} {
            set x [expr {$xc + $::ofs_off($n)}]
            set lo $ylo
            if {$n eq $k} {set lo [expr {$ys + 0.5}]}
            if {$n eq "PREF"} {set lo [expr {$ys - 0.03}]}
            ofs_rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $yhi
        }
    }

    # metal3 buses over the lowest rows, one a net; D to the right edge, PREF to MN_R
    set bus {D PREF 0 1 2 3 4 5 6}
    set ybus [expr {[lindex $rows 2] + 0.22}]
    for {set b 0} {$b < 9} {incr b} {
        set n [lindex $bus $b]
        set y [expr {$ybus + 0.68 * $b}]
        set xa [expr {$x0 + $px + $::ofs_off($n) - 0.3}]
        switch -- $n {
            D {set xz $xe}
            PREF {set xz [expr {$cx + 0.25}]}
            default {set xz [expr {$x0 + ($nc - 2) * $px + $::ofs_off($n) + 0.3}]}
        }
        ofs_rect metal3 $xa [expr {$y - 0.18}] $xz [expr {$y + 0.18}]
        for {set j 1} {$j < $nc - 1} {incr j} {
            ofs_via via2 [expr {$x0 + $j * $px + $::ofs_off($n)}] $y
        }
        set bus_y($n) $y
    }

    # code switches, bit k under column 7-k, on its gate and PREF lines
    for {set k 0} {$k < 7} {incr k} {
        set opin($k) [ofs_switch sw $k [expr {$x0 + (7 - $k) * $px}] $yv $yn $ys $yu $yip $yb]
    }

    # MN_R (W/L 1/20) upright: drain at the bottom to PREF, source at the top to
    # the p-tap strip, gate contacts on both sides, NREF from the right one
    set cy [expr {$bus_y(PREF) + 10.7}]
    ofs_place $mnr $cx $cy 90
    ofs_rect metal1 [expr {$cx - 0.3}] [expr {$cy - 10.65}] [expr {$cx + 0.3}] [expr {$cy - 10.1}]
    ofs_via via1 $cx [expr {$cy - 10.4}]
    ofs_rect metal2 [expr {$cx - 0.16}] [expr {$cy - 10.56}] [expr {$cx + 0.16}] [expr {$cy - 10.24}]
    ofs_rect metal2 [expr {$cx - 0.15}] [expr {$bus_y(PREF) - 0.2}] [expr {$cx + 0.15}] [expr {$cy - 10.25}]
    ofs_via via2 $cx $bus_y(PREF)
    ofs_rect metal1 [expr {$cx - 0.3}] [expr {$cy + 10.1}] [expr {$cx + 0.3}] [expr {$cy + 10.95}]
    ofs_rect metal1 [expr {$cx - 0.3}] [expr {$cy + 10.55}] [expr {$xtp + 0.2}] [expr {$cy + 10.95}]
    ofs_tap p [expr {$xtp - 0.25}] [expr {$yv - 0.25}] [expr {$xtp + 0.25}] [expr {$cy + 11.0}]
    set xgt [expr {$cx + 0.64}]
    ofs_rect metal1 [expr {$xgt - 0.13}] [expr {$cy - 0.2}] [expr {$xgt + 0.13}] [expr {$cy + 0.2}]
    ofs_via via1 $xgt $cy
    ofs_rect metal2 [expr {$xgt - 0.16}] [expr {$cy - 0.16}] [expr {$xgt + 0.16}] [expr {$cy + 0.16}]
    ofs_rect metal2 [expr {$xgt - 0.15}] [expr {$cy - 0.15}] $xe [expr {$cy + 0.15}]

    # rails: VSS (p-tap) along the bottom edge, VDD (the ring's top tap) along the top
    ofs_tap p [expr {$xl - 0.25}] [expr {$yv - 0.25}] [expr {$xe - 0.25}] [expr {$yv + 0.25}]
    ofs_rect metal1 0 [expr {$yv - 0.2}] $xe [expr {$yv + 0.2}]
    ofs_rect metal1 0 [expr {$yt - 0.2}] $xe $ytop

    # ports in the schematic's order
    ofs_label VDD metal1 0 [expr {$yt - 0.2}] $xe $ytop
    ofs_label VSS metal1 0 [expr {$yv - 0.2}] $xe [expr {$yv + 0.2}]
    ofs_label NREF metal2 [expr {$xe - 0.6}] [expr {$cy - 0.15}] $xe [expr {$cy + 0.15}]
    ofs_label D metal3 [expr {$xe - 0.6}] [expr {$bus_y(D) - 0.18}] $xe [expr {$bus_y(D) + 0.18}]
    for {set k 6} {$k >= 0} {incr k -1} {
        ofs_label "O\[$k\]" metal2 [expr {$opin($k) - 0.15}] 0 [expr {$opin($k) + 0.15}] 0.3
    }
    select clear
    puts [format "offset_dac: size %.2f x %.2f um" $xe $ytop]
}

offset_dac
finish offset_dac
