# offset_dac (Magic): 127 pfet_01v8_lvt 0.9/16 units (fifteen unary elements of 8, binary groups of
# 1, 2 and 4) in a common-centroid array with dummies, the reference MR and pedestal MP as one row of
# 4.6/4.5 fingers above it, MN_R below it, and a column of decoder and switch rows at its right.
# Run from the project root by `make layout`; writes build/layout/offset_dac.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set prefix ofs_g

# --- decoder cells -------------------------------------------------------------------------------
# A row is 2.48 high: VSS rail (p-tap) at 0, nfets 0.52 to 0.94, gate contacts 1.13 to 1.30 on poly
# stubs, pfets 1.535 to 1.955, VDD rail (n-tap) at 2.48. All devices 0.42/0.15. A flipped row (f=1)
# has VDD at its bottom. Pins are metal1 pads at y 1.215 (gates) and 1.745 (switch diffusions);
# metal1 tracks t1 (0.34-0.52), t2 (0.66-0.86) under the pads and tu (1.535-1.715) over them.
set rowh 2.48
proc cy {f y0 y} { expr {$f ? $y0 + $::rowh - $y : $y0 + $y} }
proc cr {f x0 y0 layer x1 y1 x2 y2} {
    r $layer [expr {$x0+$x1}] [cy $f $y0 $y1] [expr {$x0+$x2}] [cy $f $y0 $y2]
}
# diffusion contact with its li at node column xc, on the nfet (n) or pfet (p) diffusion
proc dcon {f x0 y0 kind xc} {
    if {$kind eq "n"} { set c ndc; set a 0.58; set b 0.88 } else { set c pdc; set a 1.595; set b 1.895 }
    cr $f $x0 $y0 $c [expr {$xc-0.085}] $a [expr {$xc+0.085}] $b
    cr $f $x0 $y0 li [expr {$xc-0.085}] [expr {$a-0.08}] [expr {$xc+0.085}] [expr {$b+0.08}]
}
proc torail {f x0 y0 kind xc} {
    if {$kind eq "n"} { cr $f $x0 $y0 li [expr {$xc-0.085}] 0 [expr {$xc+0.085}] 0.96 } else {
        cr $f $x0 $y0 li [expr {$xc-0.085}] 1.515 [expr {$xc+0.085}] $::rowh }
}
# gate (left edge xg) over both diffusions (np) or the pfet's (p), its contact on a stub to the
# left (l) or right (r); returns the contact's x
proc gate {f x0 y0 xg which stub} {
    set lo [expr {$which eq "p" ? 1.05 : 0.39}]
    cr $f $x0 $y0 poly $xg $lo [expr {$xg+0.15}] 2.085
    if {$stub eq "l"} { set a [expr {$xg-0.285}]; set pc [expr {$xg-0.15}] } else { set a $xg; set pc [expr {$xg+0.3}] }
    cr $f $x0 $y0 poly $a 1.05 [expr {$a+0.435}] 1.38
    cr $f $x0 $y0 pc [expr {$pc-0.085}] 1.13 [expr {$pc+0.085}] 1.30
    cr $f $x0 $y0 li [expr {$pc-0.165}] 1.13 [expr {$pc+0.165}] 1.30
    return $pc
}
proc m1pad {f x0 y0 x y} {
    cr $f $x0 $y0 viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    cr $f $x0 $y0 m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc cwell {f x0 y0 w} { cr $f $x0 $y0 nwell -0.2 1.355 [expr {$w+0.2}] $::rowh }
# NAND2 or NOR2, 1.38 wide: A the left gate (the stack's rail side), B the right; pins 0.265 (A),
# 1.145 (B), 0.705 (Y)
proc gate2 {kind f x0 y0} {
    cr $f $x0 $y0 ndiff 0.15 0.52 1.26 0.94
    cr $f $x0 $y0 pdiff 0.15 1.535 1.26 1.955
    cwell $f $x0 $y0 1.38
    gate $f $x0 $y0 0.415 np l
    gate $f $x0 $y0 0.845 np r
    dcon $f $x0 $y0 n 0.275; torail $f $x0 $y0 n 0.275
    dcon $f $x0 $y0 p 0.275; torail $f $x0 $y0 p 0.275
    if {$kind eq "nand"} {
        dcon $f $x0 $y0 n 1.135
        dcon $f $x0 $y0 p 0.705
        dcon $f $x0 $y0 p 1.135; torail $f $x0 $y0 p 1.135
        cr $f $x0 $y0 li 0.62 0.50 1.22 0.96
    } else {
        dcon $f $x0 $y0 n 0.705
        dcon $f $x0 $y0 n 1.135; torail $f $x0 $y0 n 1.135
        dcon $f $x0 $y0 p 1.135
        cr $f $x0 $y0 li 0.62 1.515 1.22 1.975
    }
    cr $f $x0 $y0 li 0.62 0.50 0.79 1.975
    foreach x {0.265 0.705 1.145} { m1pad $f $x0 $y0 $x 1.215 }
}
# inverter, 0.96 wide: pins 0.265 (A), 0.705 (Y)
proc inv {f x0 y0} {
    cr $f $x0 $y0 ndiff 0.15 0.52 0.83 0.94
    cr $f $x0 $y0 pdiff 0.15 1.535 0.83 1.955
    cwell $f $x0 $y0 0.96
    gate $f $x0 $y0 0.415 np l
    dcon $f $x0 $y0 n 0.275; torail $f $x0 $y0 n 0.275
    dcon $f $x0 $y0 p 0.275; torail $f $x0 $y0 p 0.275
    dcon $f $x0 $y0 n 0.705
    dcon $f $x0 $y0 p 0.705
    cr $f $x0 $y0 li 0.62 0.50 0.79 1.975
    foreach x {0.265 0.705} { m1pad $f $x0 $y0 $x 1.215 }
}
# switch pair, 1.38 wide, pfets only: PREF -[TB]- PG -[T]- VDD (MS and MU); pins 0.265 (TB),
# 1.145 (T) at y 1.215, 0.275 (PREF) and 0.705 (PG) at y 1.745
proc sw {f x0 y0} {
    cr $f $x0 $y0 pdiff 0.15 1.535 1.26 1.955
    cwell $f $x0 $y0 1.38
    gate $f $x0 $y0 0.415 p l
    gate $f $x0 $y0 0.845 p r
    dcon $f $x0 $y0 p 0.275
    dcon $f $x0 $y0 p 0.705
    dcon $f $x0 $y0 p 1.135; torail $f $x0 $y0 p 1.135
    foreach x {0.265 1.145} { m1pad $f $x0 $y0 $x 1.215 }
    foreach x {0.275 0.705} { m1pad $f $x0 $y0 $x 1.745 }
}
# a metal1 track (t1, t2, tu) from x1 to x2 in a row, with stubs from the pads at the listed x
proc track {f y0 t x1 x2 stubs} {
    switch -- $t { t1 {set a 0.34; set b 0.52} t2 {set a 0.66; set b 0.86} tu {set a 1.535; set b 1.715} }
    cr $f 0 $y0 m1 [expr {min($x1,$x2)-0.13}] $a [expr {max($x1,$x2)+0.13}] $b
    foreach x $stubs {
        if {$t eq "tu"} { cr $f 0 $y0 m1 [expr {$x-0.13}] 1.215 [expr {$x+0.13}] $b } else {
            cr $f 0 $y0 m1 [expr {$x-0.13}] $a [expr {$x+0.13}] 1.215 }
    }
}
# via1 at cell coordinates
proc cv1 {f y0 x y} { v1 $x [cy $f $y0 $y] }
# a row's rails from x1 to x2: VSS p-tap at its bottom, VDD n-tap at its top (the reverse flipped)
proc rail {kind x1 x2 yc} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    r $d $x1 [expr {$yc-0.25}] $x2 [expr {$yc+0.25}]
    r $c [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
    r li $x1 [expr {$yc-0.085}] $x2 [expr {$yc+0.085}]
    r viali [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
    r m1 $x1 [expr {$yc-0.2}] $x2 [expr {$yc+0.2}]
    if {$kind eq "n"} { r nwell [expr {$x1-0.18}] [expr {$yc-0.43}] [expr {$x2+0.18}] [expr {$yc+0.43}] }
}

# --- the array map --------------------------------------------------------------------------------
# 4 columns x 33 rows inside a ring of dummies; rows 1-16 and 18-33 pair up (t then b) on a shared
# gate contact, row 17 is the centre row. Pair slot p (0-15) of a column: rows 1+2p, 2+2p below the
# centre (p < 8), 18+2(p-8), 19+2(p-8) above. Unary element Uj (8 units, 4 pairs) sits in columns
# 0 and 3 (j odd) or 1 and 2 (j even), in slots s and s+8 of the first and their point reflections
# 15-s, 7-s in the second, so that every element's centroid is the array's centre. B2 takes slot 7
# of column 1 and 8 of column 2; B1 the centre row of columns 0 and 3, B0 that of column 1; the
# rest are spares (x) wired as dummies.
proc place_net {c i} {
    if {$i == 17} { return [lindex {PB1 PB0 x PB1} $c] }
    set p [expr {$i < 17 ? ($i - 1) / 2 : 8 + ($i - 18) / 2}]
    set sigma {0 4 2 6 1 5 3 7}
    if {$c == 3 || $c == 2} { set p [expr {15 - $p}]; set c [expr {3 - $c}] }
    set s [expr {$p % 8}]
    set e [lsearch $sigma $s]
    if {$c == 0} { return PT[expr {2 * $e + 1}] }
    if {$e == 7} { return [expr {$p == 7 ? "PB2" : "x"}] }
    return PT[expr {2 * $e + 2}]
}
# the gate lines of a column, left to right
proc col_nets {c} {
    if {$c == 0 || $c == 3} { return {PT1 PT3 PT5 PT7 PT9 PT11 PT13 PT15 PB1} }
    return {PT2 PT4 PT6 PT8 PT10 PT12 PT14 PB2 PB0}
}

proc offset_dac {} {
    global rowh
    load offset_dac
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # --- floorplan (um) ---
    set px 16.85
    set xl 0.5
    set xc0 11.19
    set xr [expr {$xc0 + 3*$px + 10.69}]
    set xs [expr {$xr + 0.97}]
    set xe [expr {$xs + 8.6}]
    set yv 0.25
    set ys0 0.55
    set ym 1.45
    set yb 2.6
    # column line offsets: VDD, nine gate lines, PREF, D
    set off(VDD) -5.4
    set off(PREF) 3.6
    set off(D) 4.5

    # --- MN_R (W/L 1/20) along the bottom under columns 0 and 1: source to VSS, drain to PREF,
    # gate contact on top to NREF ---
    set xm [expr {$xc0 + $px + $off(PREF) - 10.145}]
    dev sky130_fd_pr__nfet_01v8 0 $xm $ym w 1 l 20 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
    r m1 [expr {$xm-10.26}] $yv [expr {$xm-10.03}] [expr {$ym-0.655}]
    v1 [expr {$xm+10.145}] [expr {$ym-0.155}]
    # NREF: up on m2 in the free band right of column 0's lines, across on m3 at a VSS rail level
    # of the decoder column to the right edge
    set xnref [expr {$xc0 + 8.0}]
    set ynref [expr {0.55 + 8*$rowh}]
    v1 $xnref [expr {$ym+0.62}]
    r m2 [expr {$xnref-0.1}] [expr {$ym+0.62}] [expr {$xnref+0.1}] $ynref
    v2 $xnref $ynref
    r m3 $xnref [expr {$ynref-0.15}] $xe [expr {$ynref+0.15}]

    # --- array rows ---
    set unit(t) [dev_cell sky130_fd_pr__pfet_01v8_lvt w 0.9 l 16 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set unit(b) [dev_cell sky130_fd_pr__pfet_01v8_lvt w 0.9 l 16 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
    set end(t) [dev_cell sky130_fd_pr__pfet_01v8_lvt w 0.9 l 1 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
    set end(b) [dev_cell sky130_fd_pr__pfet_01v8_lvt w 0.9 l 1 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]
    set nr 35
    set y [expr {$yb + 1.25}]
    set rows {}
    set taps {}
    for {set i 0} {$i < $nr} {incr i} {
        if {$i == 0} { set o b } elseif {$i == 17 || $i == 34 || $i == 18} { set o t } else {
            set o [expr {(($i < 17 ? $i - 1 : $i - 18) % 2) ? "b" : "t"}]
        }
        if {$i > 0} {
            if {$o eq "b"} { set d 1.18 } elseif {$po eq "t"} { set d 1.725 } else { set d 1.73 }
            if {$i == 9 || $i == 26} {
                lappend taps [expr {$y + 0.63 + 0.52}]
                set d 2.35
            }
            set y [expr {$y + $d}]
        }
        lappend rows $y $o
        set po $o
    }
    set yt [expr {[lindex $rows end-1] + 1.34}]

    # units and end dummies, with their stubs to the column lines
    set i 0
    foreach {yc o} $rows {
        set sy [expr {$o eq "t" ? $yc - 0.18 : $yc + 0.18}]
        set gy [expr {$o eq "t" ? $yc + 0.59 : $yc - 0.59}]
        for {set c 0} {$c < 4} {incr c} {
            set xc [expr {$xc0 + $c * $px}]
            place_cell $unit($o) $xc $yc
            set n [expr {($i == 0 || $i == 34) ? "x" : [place_net $c $i]}]
            set xv [expr {$xc + $off(VDD)}]
            if {$n eq "x"} {
                r m1 [expr {$xc-8.26}] [expr {$sy-0.21}] [expr {$xc+8.26}] [expr {$sy+0.21}]
                v1 $xv $sy
                v1 $xv $gy
                continue
            }
            set xg [expr {$xc - 4.5 + 0.9 * [lsearch [col_nets $c] $n]}]
            set xd [expr {$xc + $off(D)}]
            r m1 [expr {$xc-8.26}] [expr {$sy-0.21}] [expr {$xv+0.16}] [expr {$sy+0.21}]
            r m1 [expr {$xd-0.16}] [expr {$sy-0.21}] [expr {$xc+8.26}] [expr {$sy+0.21}]
            v1 $xv $sy
            v1 $xd $sy
            v1 $xg $gy
            lappend ::rows_of($c,$n) $gy
        }
        # end dummies: gate, source and drain on one metal1 plate, tied to the ring
        foreach xd [list [expr {$xc0 - 9.35}] [expr {$xc0 + 3*$px + 9.35}]] {
            place_cell $end($o) $xd $yc
            r m1 [expr {$xd-0.76}] [expr {min($sy, $gy)-0.23}] [expr {$xd+0.76}] [expr {max($sy, $gy)+0.23}]
            set xt [expr {$xd < $xc0 ? $xl : $xr}]
            r m1 [expr {min($xt, $xd)}] [expr {$sy-0.21}] [expr {max($xt, $xd)}] [expr {$sy+0.21}]
        }
        incr i
    }

    # n-tap ring and inner tap rows, one n-well for the array and the MR/MP row
    ntap [expr {$xl-0.25}] [expr {$yb-0.25}] [expr {$xr+0.25}] [expr {$yb+0.25}]
    ntap [expr {$xl-0.25}] [expr {$yt-0.25}] [expr {$xr+0.25}] [expr {$yt+0.25}]
    ntap [expr {$xl-0.25}] [expr {$yb-0.25}] [expr {$xl+0.25}] [expr {$yt+0.25}]
    ntap [expr {$xr-0.25}] [expr {$yb-0.25}] [expr {$xr+0.25}] [expr {$yt+0.25}]
    foreach y $taps {
        ntap [expr {$xl-0.25}] [expr {$y-0.25}] [expr {$xr+0.25}] [expr {$y+0.25}]
    }

    # --- MR (3 fingers) and MP (9 fingers) of 4.6/4.5 in one row over the array, gate contacts
    # below: MR's drains and every gate on the PREF strip, MP's drains on an m2 line (D), sources
    # up to the VDD rail ---
    set yg [expr {$yt + 3.05}]
    set ytop [expr {$yg + 3.3}]
    set xmr 9.0
    set xmp [expr {$xmr + 7.33 + 0.4 + 21.7}]
    dev sky130_fd_pr__pfet_01v8_lvt 0 $xmr $yg w 4.59 l 4.5 nf 3 m 1 guard 0 topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0
    dev sky130_fd_pr__pfet_01v8_lvt 0 $xmp $yg w 4.66 l 4.5 nf 9 m 1 guard 0 topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0
    set ygs [expr {$yg - 2.47}]
    r m1 [expr {$xmr-7.0}] [expr {$ygs-0.15}] [expr {$xmp+21.4}] [expr {$ygs+0.17}]
    set ydl [expr {$yg + 0.18}]
    foreach {xd nf w} [list $xmr 3 4.59 $xmp 9 4.66] {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$xd - $nf * 4.79 / 2.0 + $k * 4.79}]
            set top [expr {$yg + 0.18 + $w/2.0}]
            set bot [expr {$yg + 0.18 - $w/2.0}]
            r viali [expr {$x-0.085}] [expr {$bot+0.06}] [expr {$x+0.085}] [expr {$top-0.06}]
            r m1 [expr {$x-0.115}] $bot [expr {$x+0.115}] $top
            if {$k % 2 == 0} {
                r m1 [expr {$x-0.115}] $top [expr {$x+0.115}] [expr {$ytop-0.2}]
            } elseif {$xd == $xmr} {
                r m1 [expr {$x-0.115}] [expr {$ygs}] [expr {$x+0.115}] $bot
            } else {
                v1 $x $ydl
            }
        }
    }
    r m2 [expr {$xc0 + $off(D) - 0.2}] [expr {$ydl-0.16}] [expr {$xmp + 9*4.79/2.0 + 0.16}] [expr {$ydl+0.16}]
    # the VDD rail along the top; the ring's sides reach it
    r m1 0 [expr {$ytop-0.6}] $xe $ytop
    r m1 [expr {$xl-0.2}] $yt [expr {$xl+0.2}] $ytop
    r m1 [expr {$xr-0.2}] $yt [expr {$xr+0.2}] $ytop
    r nwell 0 [expr {$yb-0.45}] [expr {$xs-0.2}] [expr {$ytop-0.2}]

    # --- the decoder column: rows r = 0.. at y0 = yv + r rowh, flipped on odd r ---
    # x offsets from xs of a tile: S gate 0, T gate 1.38, inverter 2.76, switch pair 3.72
    # vertical m2 lines: b2 (O[5]) 0.265, B3N 1.645, b1 (O[4]) 2.3, U1 2.8, U3 3.3, PREF 3.94,
    # O[3] 5.2, O[6] 5.8, O[0] 6.4, O[1] 7.0, O[2] 7.6; VSS spine 8.2
    foreach {n x} {b2 0.265 b3n 1.645 b1 2.3 u1 2.8 u3 3.3 pref 3.94 o3 5.2 o6 5.8 o0 6.4 o1 7.0 o2 7.6} {
        set lx($n) [expr {$xs + $x}]
    }
    set tiles {1 9 2 10 3 11 4 12 5 13 6 14 7 15}
    set nrow 23
    for {set k 0} {$k <= $nrow} {incr k} {
        set yk [expr {$ys0 + $k * $rowh}]
        if {$k == 0} {
            # row 0's VSS is the bottom rail: li from the cells' rail side down to it
            r li [expr {$xs+0.05}] 0.12 [expr {$xs+7.9}] [expr {$yk+0.085}]
        } elseif {$k % 2 == 0} { rail p [expr {$xs+0.05}] [expr {$xs+8.45}] $yk } else {
            rail n [expr {$xr+0.6}] [expr {$xs+7.4}] $yk
            r m1 $xr [expr {$yk-0.2}] [expr {$xr+0.8}] [expr {$yk+0.2}]
        }
        # each row's pfet half under one n-well across the column
        if {$k < $nrow} {
            set f [expr {$k % 2}]
            cr $f 0 [expr {$ys0 + $k*$rowh}] nwell [expr {$xs-0.2}] 1.355 [expr {$xs+7.6}] $rowh
        }
    }
    # VSS spine at the right edge
    ptap [expr {$xs+7.95}] 0.8 [expr {$xs+8.45}] [expr {$ys0 + $nrow*$rowh + 0.25}]
    r m1 [expr {$xs+8.04}] 0 [expr {$xs+8.36}] 1.0
    for {set r 0} {$r < 18} {incr r} {
        set f [expr {$r % 2}]
        set y0 [expr {$ys0 + $r * $rowh}]
        set x0 $xs
        if {$r < 14} {
            set j [lindex $tiles $r]
            set k [expr {$j % 8}]
            # S gate: NOR(b2, B) for k < 4, NAND(b2, B) for k > 4, B from U1, b1 or U3; k = 4: not b2
            if {$k == 4} { inv $f $x0 $y0 } else {
                gate2 [expr {$k < 4 ? "nor" : "nand"}] $f $x0 $y0
                set lb [lindex {- u1 b1 u3 - u1 b1 u3} $k]
                cv1 $f $y0 [expr {$x0+1.145}] 1.215
                r m2 [expr {$x0+1.045}] [cy $f $y0 0.9] [expr {$x0+1.245}] [cy $f $y0 1.215]
                v2 [expr {$x0+1.145}] [cy $f $y0 0.9]
                r m3 [expr {$x0+1.145}] [expr {[cy $f $y0 0.9]-0.15}] $lx($lb) [expr {[cy $f $y0 0.9]+0.15}]
                v2 $lx($lb) [cy $f $y0 0.9]
            }
            cv1 $f $y0 $lx(b2) 1.215
            # T gate: NAND(B3N, S) for j < 8, NOR(B3N, S) for j > 8
            gate2 [expr {$j < 8 ? "nand" : "nor"}] $f [expr {$x0+1.38}] $y0
            cv1 $f $y0 $lx(b3n) 1.215
            track $f $y0 tu [expr {$x0+0.705}] [expr {$x0+2.525}] [list [expr {$x0+0.705}] [expr {$x0+2.525}]]
            set net PT$j
            set tin [expr {$x0+2.085}]
        } else {
            set j [expr {$r - 15}]
            set net [expr {$r == 14 ? "PT8" : "PB$j"}]
            set tin $lx([expr {$r == 14 ? "o6" : "o$j"}])
            cv1 $f $y0 $tin 0.5
        }
        inv $f [expr {$x0+2.76}] $y0
        sw $f [expr {$x0+3.72}] $y0
        # T to the inverter and MU (t1), TB to MS (t2)
        track $f $y0 t1 [expr {min($tin, $x0+3.025)}] [expr {max($tin, $x0+4.865)}] [list [expr {$x0+3.025}] [expr {$x0+4.865}] {*}[expr {$r < 14 ? $tin : ""}]]
        track $f $y0 t2 [expr {$x0+3.465}] [expr {$x0+3.985}] [list [expr {$x0+3.465}] [expr {$x0+3.985}]]
        # PREF on its line; PG up to the row's bus level and on m3 into the array
        cv1 $f $y0 $lx(pref) 1.745
        set xpg [expr {$x0+4.48}]
        cv1 $f $y0 $xpg 1.745
        r m2 [expr {$xpg-0.1}] [cy $f $y0 1.745] [expr {$xpg+0.1}] [cy $f $y0 1.95]
        v2 $xpg [cy $f $y0 1.95]
        set ::bus($net) [cy $f $y0 1.95]
        set ::bus_x($net) $xpg
    }
    # the predecoder: B3N = not O[6], B1N = not O[4], B0N = not O[3], U3 = nor(B1N, B0N),
    # U1 = nand(B1N, B0N); B1N and B0N on local lines at 4.65 and 4.205
    set lx(b1n) [expr {$xs+4.65}]
    set lx(b0n) [expr {$xs+4.205}]
    set r 18; set f 0; set y0 [expr {$ys0 + $r*$rowh}]
    inv $f [expr {$xs+0.94}] $y0
    cv1 $f $y0 $lx(b3n) 1.215
    track $f $y0 tu [expr {$xs+1.205}] $lx(o6) [list [expr {$xs+1.205}]]
    cv1 $f $y0 $lx(o6) 1.625
    set r 19; set f 1; set y0 [expr {$ys0 + $r*$rowh}]
    inv $f [expr {$xs+2.035}] $y0
    cv1 $f $y0 $lx(b1) 1.215
    track $f $y0 tu [expr {$xs+2.74}] $lx(b1n) [list [expr {$xs+2.74}]]
    cv1 $f $y0 $lx(b1n) 1.625
    set r 20; set f 0; set y0 [expr {$ys0 + $r*$rowh}]
    inv $f [expr {$xs+3.5}] $y0
    track $f $y0 tu [expr {$xs+3.765}] $lx(o3) [list [expr {$xs+3.765}]]
    cv1 $f $y0 $lx(o3) 1.625
    cv1 $f $y0 $lx(b0n) 1.215
    foreach {r kind xg ln} [list 21 nor [expr {$xs+2.595}] u3 22 nand [expr {$xs+2.095}] u1] {
        set f [expr {$r % 2}]; set y0 [expr {$ys0 + $r*$rowh}]
        gate2 $kind $f $xg $y0
        cv1 $f $y0 $lx($ln) 1.215
        track $f $y0 tu [expr {$xg+0.265}] $lx(b1n) [list [expr {$xg+0.265}]]
        cv1 $f $y0 $lx(b1n) 1.625
        track $f $y0 t2 [expr {$xg+1.145}] $lx(b0n) [list [expr {$xg+1.145}]]
        cv1 $f $y0 $lx(b0n) 0.76
    }
    # the vertical lines
    set ytile [expr {$ys0 + 14*$rowh}]
    proc vline {x y1 y2} { r m2 [expr {$x-0.1}] [expr {min($y1,$y2)}] [expr {$x+0.1}] [expr {max($y1,$y2)}] }
    vline $lx(b2) 0 [expr {$ys0 + 13*$rowh + 1.3}]
    vline $lx(b3n) [expr {$ys0 + 0.9}] [expr {$ys0 + 18*$rowh + 1.3}]
    vline $lx(b1) 0 [expr {$ys0 + 19*$rowh + 1.3}]
    vline $lx(u1) [expr {$ys0 + 0.8}] [expr {$ys0 + 22*$rowh + 1.3}]
    vline $lx(u3) [expr {$ys0 + 0.8}] [expr {$ys0 + 22*$rowh - 1.1}]
    vline $lx(pref) [expr {$ys0 + 1.5}] [expr {$ys0 + 17*$rowh + 2.0}]
    vline $lx(o3) 0 [expr {$ys0 + 20*$rowh + 1.7}]
    vline $lx(o6) 0 [expr {$ys0 + 18*$rowh + 1.7}]
    foreach j {0 1 2} { vline $lx(o$j) 0 [expr {$ys0 + (16+$j)*$rowh - 0.3}] }
    vline $lx(b1n) [expr {$ys0 + 19*$rowh + 0.6}] [expr {$ys0 + 22*$rowh + 1.7}]
    vline $lx(b0n) [expr {$ys0 + 20*$rowh + 1.0}] [expr {$ys0 + 22*$rowh + 1.7}]

    # --- column lines and buses ---
    set ybus(PREF) [expr {$ys0 + 2*$rowh}]
    set ybus(D) [expr {$ys0 + 4*$rowh}]
    for {set c 0} {$c < 4} {incr c} {
        set xc [expr {$xc0 + $c * $px}]
        vline [expr {$xc + $off(VDD)}] $yb $yt
        v1 [expr {$xc + $off(VDD)}] $yb
        v1 [expr {$xc + $off(VDD)}] $yt
        set xd [expr {$xc + $off(D)}]
        set xp [expr {$xc + $off(PREF)}]
        vline $xd [expr {$yb + 0.5}] [expr {$c < 3 ? $ydl : $yt - 0.5}]
        v2 $xd $ybus(D)
        vline $xp [expr {$c == 1 ? $ym - 0.3 : $ybus(PREF)}] [expr {$c < 3 ? $ygs : $yt - 0.5}]
        v2 $xp $ybus(PREF)
        if {$c < 3} { v1 $xp $ygs }
        foreach n [col_nets $c] {
            if {![info exists ::rows_of($c,$n)]} continue
            set xg [expr {$xc - 4.5 + 0.9 * [lsearch [col_nets $c] $n]}]
            set ys [concat $::rows_of($c,$n) $::bus($n)]
            vline $xg [expr {[tcl::mathfunc::min {*}$ys]-0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
            v2 $xg $::bus($n)
            if {![info exists bus_x0($n)] || $xg < $bus_x0($n)} { set bus_x0($n) $xg }
        }
    }
    foreach n [array names ::bus] {
        r m3 [expr {$bus_x0($n)-0.25}] [expr {$::bus($n)-0.15}] $::bus_x($n) [expr {$::bus($n)+0.15}]
    }
    r m3 [expr {$xc0 + $off(PREF) - 0.25}] [expr {$ybus(PREF)-0.15}] $lx(pref) [expr {$ybus(PREF)+0.15}]
    v2 $lx(pref) $ybus(PREF)
    r m3 [expr {$xc0 + $off(D) - 0.25}] [expr {$ybus(D)-0.15}] $xe [expr {$ybus(D)+0.15}]

    # the VSS rail along the bottom edge
    ptap 0 0 $xe 0.5
    r m1 0 0 $xe 0.6

    # ports in the schematic's order
    pin VDD m1 [expr {$xe/2}] [expr {$ytop-0.3}]
    pin VSS m1 [expr {$xe/2}] 0.3
    pin NREF m3 [expr {$xe-0.3}] $ynref
    pin D m3 [expr {$xe-0.3}] $ybus(D)
    foreach j {6 5 4 3 2 1 0} n {o6 b2 b1 o3 o2 o1 o0} {
        pin "O\[$j\]" m2 $lx($n) 0.15
    }
    foreach n {PREF} { netlabel $n metal2 [expr {$xc0 + $off(PREF)}] [expr {$ybus(PREF)+1.0}] }
    select clear
    puts [format "offset_dac: size %.2f x %.2f um" $xe $ytop]
}

proc place_cell {def x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def 0 child 0 0
}

offset_dac
finish offset_dac
