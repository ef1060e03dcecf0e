# gain_dac (Magic): 283 equal pfet_01v8_lvt 0.84/8 units in a common-centroid
# array with a dummy ring, the code switches below it; `gain_array` draws it.

# array map, top row first: d diode, f fixed, k unit of group PG[k], x spare
# dummy; point-symmetric about the centre unit (group 0). Outside the centre
# row, rows pair up (0-1, 2-3 ... from the bottom, 21-22 ... above the centre)
# and share one poly contact, so the two units of a pair have one gate net.
set ::gain_map {
    dd5fdfx
    fd5dddx
    d4dddd5
    d4fdfd5
    dfd3ddd
    ddd3fdf
    d5dfd4d
    f5ddd4f
    ddd5dfd
    fdf5ddd
    2fdfd5d
    2dddd5f
    dddd4fd
    fdfd4dd
    5ddd3fd
    5dfd3dd
    4fdf5dd
    4ddd5df
    dfdf5dd
    dddd5df
    df101fd
    fd5dddd
    dd5fdfd
    fd5ddd4
    dd5fdf4
    dd3dfd5
    df3ddd5
    dd4dfdf
    df4dddd
    f5dddd2
    d5dfdf2
    ddd5fdf
    dfd5ddd
    f4ddd5f
    d4dfd5d
    fdf3ddd
    ddd3dfd
    5dfdf4d
    5dddd4d
    xddd5df
    xfdf5dd
}

proc gain_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 or via2 centred at x, y
proc gain_via {type x y} {
    set h [expr {$type eq "via1" ? 0.13 : 0.14}]
    gain_rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# n- or p-tap strip with li, mcon and metal1
proc gain_tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set d nsubdiff; set c nsubdiffcont} else {set d psubdiff; set c psubdiffcont}
    gain_rect $d $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        set m [expr {($y1 + $y2) / 2.0}]
        gain_rect $c [expr {$x1 + 0.12}] [expr {$m - 0.085}] [expr {$x2 - 0.12}] [expr {$m + 0.085}]
        gain_rect locali [expr {$x1 + 0.04}] [expr {$m - 0.085}] [expr {$x2 - 0.04}] [expr {$m + 0.085}]
        gain_rect mcon [expr {$x1 + 0.12}] [expr {$m - 0.085}] [expr {$x2 - 0.12}] [expr {$m + 0.085}]
        gain_rect metal1 $x1 [expr {$m - 0.2}] $x2 [expr {$m + 0.2}]
    } else {
        set m [expr {($x1 + $x2) / 2.0}]
        gain_rect $c [expr {$m - 0.085}] [expr {$y1 + 0.12}] [expr {$m + 0.085}] [expr {$y2 - 0.12}]
        gain_rect locali [expr {$m - 0.085}] [expr {$y1 + 0.04}] [expr {$m + 0.085}] [expr {$y2 - 0.04}]
        gain_rect mcon [expr {$m - 0.085}] [expr {$y1 + 0.12}] [expr {$m + 0.085}] [expr {$y2 - 0.12}]
        gain_rect metal1 [expr {$m - 0.2}] $y1 [expr {$m + 0.2}] $y2
    }
}

proc gain_place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

proc gain_label {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc gain_array {} {
    set prev [lindex [cellname list window] 0]
    # unit with its gate contact on top (t) or at the bottom (b)
    foreach o {t b} tc {1 0} {
        set unit($o) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
            w 0.84 l 8 nf 1 m 1 guard 0 topc $tc botc [expr {1 - $tc}] full_metal 1]
    }
    set swt [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set swb [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 0.42 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
    set swn [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w 0.42 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    load gain_dac -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # columns at the diffusion space; metal2 lines over each column
    set px 8.85
    set nc 9
    set nr 43
    array set off {VDD -3.5 5 -2.8 4 -2.1 3 -1.4 2 -0.7 1 0.0 0 0.7 D 2.3 OUT 3.0}
    set xl 0.5
    set x0 [expr {$xl + 4.85}]
    set xr [expr {$x0 + ($nc - 1) * $px + 4.85}]
    set xe [expr {$xr + 0.5}]
    # switch rows from the bottom edge: VSS rail, MIN, MS, MU, MIP, tap ring
    set yv 0.25
    set yn [expr {$yv + 1.05}]
    set ys [expr {$yn + 1.3}]
    set yu [expr {$ys + 1.4}]
    set yip [expr {$yu + 1.3}]
    set yb [expr {$yip + 1.25}]

    # rows: a pair is t then b, 1.12 apart, sharing the poly contact; rows
    # 14 and 27 are followed by n-tap rows, which keep every p-diffusion
    # within 15 um of a tap (LU.3), symmetric about the centre row
    set y [expr {$yb + 1.2}]
    set rows {}
    set taps {}
    for {set i 0} {$i < $nr} {incr i} {
        set r [expr {$i - 1}]
        if {$i == 0} {
            set o b
        } elseif {$i == $nr - 1 || $r == 20} {
            set o t
        } else {
            set o [expr {(($r < 20 ? $r : $r - 21) % 2) ? "b" : "t"}]
        }
        if {$i > 0} {
            set y [expr {$y + ($o eq "t" ? ($po eq "t" ? 1.665 : 1.67) : 1.12)}]
        }
        if {$i == 15 || $i == 28} {
            lappend taps [expr {$y - 1.67 + 1.235}]
            set y [expr {$y + 0.8}]
        }
        lappend rows $y $o
        set po $o
    }
    set yt [expr {[lindex $rows end-1] + 1.2}]
    set ytop [expr {$yt + 0.5}]

    # units; dummies on the outer ring and at the spare places
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$x0 + $j * $px}]
        set i 0
        foreach {yc o} $rows {
            gain_place $unit($o) $xc $yc
            if {$j == 0 || $j == $nc - 1 || $i == 0 || $i == $nr - 1} {
                set t x
            } else {
                set t [string index [lindex $::gain_map [expr {$nr - 2 - $i}]] [expr {$j - 1}]]
            }
            switch -- $t {
                d {set g D; set dr D}
                f {set g D; set dr OUT}
                x {set g VDD; set dr VDD}
                default {set g $t; set dr OUT}
            }
            if {$o eq "t" || $i == 0} {
                # gate strip (one per pair) to its line
                set gy [expr {$o eq "t" ? $yc + 0.56 : $yc - 0.56}]
                set gx [expr {$xc + $off($g)}]
                gain_rect metal1 [expr {$gx - 0.2}] [expr {$gy - 0.13}] [expr {$gx + 0.2}] [expr {$gy + 0.13}]
                gain_via via1 $gx $gy
            } elseif {$g ne $pg} {
                error "gain_array: map lines [expr {$nr - 2 - $i}] and [expr {$nr - 1 - $i}] (0 at the top),\
                    column [expr {$j - 1}], share a poly contact but name gates $g and $pg"
            }
            set pg $g
            # source and drain stubs, the same for every unit
            set sy [expr {$o eq "t" ? $yc - 0.12 : $yc + 0.12}]
            set sx [expr {$xc + $off(VDD)}]
            set dx [expr {$xc + $off($dr)}]
            gain_rect metal1 [expr {$xc - 4.26}] [expr {$sy - 0.21}] [expr {$sx + 0.2}] [expr {$sy + 0.21}]
            gain_rect metal1 [expr {$dx - 0.2}] [expr {$sy - 0.21}] [expr {$xc + 4.26}] [expr {$sy + 0.21}]
            gain_via via1 $sx $sy
            gain_via via1 $dx $sy
            incr i
        }
    }

    # n-tap ring and rows to VDD, one n-well for the array and the switches
    gain_tap n [expr {$xl - 0.25}] [expr {$yb - 0.25}] [expr {$xr + 0.25}] [expr {$yb + 0.25}]
    gain_tap n [expr {$xl - 0.25}] [expr {$yt - 0.25}] [expr {$xr + 0.25}] [expr {$yt + 0.25}]
    gain_tap n [expr {$xl - 0.25}] [expr {$yb - 0.25}] [expr {$xl + 0.25}] [expr {$yt + 0.25}]
    gain_tap n [expr {$xr - 0.25}] [expr {$yb - 0.25}] [expr {$xr + 0.25}] [expr {$yt + 0.25}]
    foreach y $taps {
        gain_tap n [expr {$xl - 0.25}] [expr {$y - 0.25}] [expr {$xr + 0.25}] [expr {$y + 0.25}]
    }
    gain_rect nwell [expr {$xl - 0.5}] [expr {$ys - 0.35}] [expr {$xr + 0.5}] [expr {$yt + 0.45}]

    # column lines: VDD from ring to ring, the others over the inner rows
    set ylo [expr {[lindex $rows 2] - 0.5}]
    set yhi [expr {[lindex $rows end-3] + 0.5}]
    set ydt [lindex $rows end-1]
    for {set j 0} {$j < $nc} {incr j} {
        set xc [expr {$x0 + $j * $px}]
        set x [expr {$xc + $off(VDD)}]
        gain_rect metal2 [expr {$x - 0.15}] [expr {$yb - 0.25}] [expr {$x + 0.15}] [expr {$yt + 0.25}]
        gain_via via1 $x $yb
        gain_via via1 $x $yt
        gain_via via2 $x [expr {$ydt + 0.22}]
        if {$j == 0 || $j == $nc - 1} continue
        set k [expr {6 - $j}]
        foreach n {5 4 3 2 1 0 D OUT} {
            set x [expr {$xc + $off($n)}]
            set lo $ylo
            if {$n eq $k} {set lo [expr {$ys + 0.5}]}
            if {$n eq "D" && $k >= 0} {set lo [expr {$ys - 0.03}]}
            gain_rect metal2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $yhi
        }
    }

    # metal3 buses over the two lowest pairs, between the unit vias; D and
    # OUT a slot apart, so that 0.4 um strips from their ports keep the space
    set bus {OUT 0 D 1 2 3 4 5}
    for {set b 0} {$b < 8} {incr b} {
        set n [lindex $bus $b]
        set y [expr {[lindex $rows [expr {2 + 4 * ($b / 4)}]] + [lindex {0.22 0.9 1.58 2.26} [expr {$b % 4}]]}]
        set xa [expr {$x0 + $px + $off($n) - 0.3}]
        if {$n eq "D" || $n eq "OUT"} {
            set xz $xe
        } else {
            set xz [expr {$x0 + ($nc - 2) * $px + $off($n) + 0.3}]
        }
        gain_rect metal3 $xa [expr {$y - 0.18}] $xz [expr {$y + 0.18}]
        for {set j 1} {$j < $nc - 1} {incr j} {
            gain_via via2 [expr {$x0 + $j * $px + $off($n)}] $y
        }
        set bus_y($n) $y
    }
    set ysb [expr {$ydt - 0.2}]
    gain_rect metal3 0 $ysb $xe $ytop

    # code switches, bit k under column 6-k, on its PG[k] and D lines
    for {set k 0} {$k < 6} {incr k} {
        set xc [expr {$x0 + (6 - $k) * $px}]
        set p [expr {$xc + $off($k)}]
        set xd [expr {$xc + $off(D)}]
        set xs [expr {$p - 1.4}]
        set xv [expr {$xs - 1.4}]
        set xg [expr {$xs - 0.8}]
        set xb [expr {$xs + 0.8}]
        gain_place $swt $xs $yip
        gain_place $swt $xs $yu
        gain_place $swb $xs $ys
        gain_place $swn $xs $yn
        # MIP and MU: source to VDD, gate to G[k]; drains to GB and PG
        foreach yd [list $yip $yu] dl [list $xb $p] {
            gain_rect metal1 [expr {$xv - 0.2}] [expr {$yd - 0.39}] [expr {$xs - 0.105}] [expr {$yd + 0.03}]
            gain_via via1 $xv [expr {$yd - 0.18}]
            gain_rect metal1 [expr {$xs + 0.105}] [expr {$yd - 0.39}] [expr {$dl + 0.2}] [expr {$yd + 0.03}]
            gain_via via1 $dl [expr {$yd - 0.18}]
            gain_rect metal1 [expr {$xg - 0.2}] [expr {$yd + 0.19}] [expr {$xs + 0.145}] [expr {$yd + 0.51}]
            gain_via via1 $xg [expr {$yd + 0.35}]
        }
        # MS: PG over the top, D to the right, gate GB from below
        gain_rect metal1 [expr {$xs - 0.335}] [expr {$ys + 0.39}] [expr {$xs - 0.105}] [expr {$ys + 0.87}]
        gain_rect metal1 [expr {$xs - 0.335}] [expr {$ys + 0.55}] [expr {$p + 0.2}] [expr {$ys + 0.87}]
        gain_via via1 $p [expr {$ys + 0.71}]
        gain_rect metal1 [expr {$xs + 0.105}] [expr {$ys - 0.03}] [expr {$xd + 0.2}] [expr {$ys + 0.39}]
        gain_via via1 $xd [expr {$ys + 0.18}]
        gain_rect metal1 [expr {$xs - 0.145}] [expr {$ys - 0.51}] [expr {$xb + 0.2}] [expr {$ys - 0.19}]
        gain_via via1 $xb [expr {$ys - 0.35}]
        # MIN: source down to the VSS rail, drain GB, gate G[k]
        gain_rect metal1 [expr {$xs - 0.335}] [expr {$yv + 0.2}] [expr {$xs - 0.105}] [expr {$yn - 0.365}]
        gain_rect metal1 [expr {$xs + 0.105}] [expr {$yn - 0.365}] [expr {$xb + 0.2}] [expr {$yn + 0.055}]
        gain_via via1 $xb [expr {$yn - 0.155}]
        gain_rect metal1 [expr {$xg - 0.2}] [expr {$yn + 0.2}] [expr {$xs + 0.145}] [expr {$yn + 0.49}]
        gain_via via1 $xg [expr {$yn + 0.345}]
        # local lines: VDD from the ring, GB, and G[k] down to the edge
        gain_rect metal2 [expr {$xv - 0.15}] [expr {$yu - 0.45}] [expr {$xv + 0.15}] [expr {$yb + 0.2}]
        gain_via via1 $xv $yb
        gain_rect metal2 [expr {$xb - 0.15}] [expr {$yn - 0.32}] [expr {$xb + 0.15}] [expr {$yip + 0.03}]
        gain_rect metal2 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] [expr {$yip + 0.55}]
        set gpin($k) $xg
    }
    gain_tap p [expr {$xl - 0.25}] [expr {$yv - 0.25}] [expr {$xr + 0.25}] [expr {$yv + 0.25}]
    gain_rect metal1 $xr [expr {$yv - 0.2}] $xe [expr {$yv + 0.2}]

    # ports: VDD, VSS, D and OUT at the right edge, G[k] at the bottom
    set xp [expr {$xe - 0.6}]
    gain_label VDD metal3 $xp $ysb $xe $ytop 1
    gain_label VSS metal1 $xp [expr {$yv - 0.2}] $xe [expr {$yv + 0.2}] 2
    gain_label D metal3 $xp [expr {$bus_y(D) - 0.18}] $xe [expr {$bus_y(D) + 0.18}] 3
    gain_label OUT metal3 $xp [expr {$bus_y(OUT) - 0.18}] $xe [expr {$bus_y(OUT) + 0.18}] 4
    for {set k 5} {$k >= 0} {incr k -1} {
        gain_label "G\[$k\]" metal2 [expr {$gpin($k) - 0.15}] 0 [expr {$gpin($k) + 0.15}] 0.3 [expr {10 - $k}]
    }
    select clear
    if {$prev ni {"" gain_dac (UNNAMED)}} {load $prev}
}
