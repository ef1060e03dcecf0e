# bias (Magic): the nfet row (MN0 to MN2) over the VSS rail, the pfet_lvt row (MP1, MP2)
# under the VDD rail, a dummy at each end of each row. Run from the project root by
# `make layout`; writes build/layout/bias.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set prefix bias_g

# a tap strip under a rail, its contacts in one 0.17 row at height yc; kept inside the rails
# so that no implant or well of the cell passes its edges
proc tapstrip {diff cont x1 y1 x2 y2 yc} {
    r $diff $x1 $y1 $x2 $y2
    r $cont [expr {$x1+0.12}] [expr {$yc-0.085}] [expr {$x2-0.12}] [expr {$yc+0.085}]
    r li [expr {$x1+0.04}] [expr {$yc-0.085}] [expr {$x2-0.04}] [expr {$yc+0.085}]
    r viali [expr {$x1+0.15}] [expr {$yc-0.085}] [expr {$x2-0.15}] [expr {$yc+0.085}]
}

# A one-finger device whose left edge of diffusion is at x; returns its centre. Stripes sit at
# +-(L/2 + 0.145) from the centre, the diffusion ends at +-(L/2 + 0.29). nfets are turned over
# (gate contact above) with their diffusion tops at ytn; pfets keep the contact below, their
# diffusion bottoms at ypb. The contact's m1 is 0.16 to 0.44 (n) or 0.205 to 0.435 (p) from
# the diffusion.
proc nfet {x w l} {
    global ytn
    set c [expr {$x + $l/2.0 + 0.29}]
    dev sky130_fd_pr__nfet_01v8 180 $c [expr {$ytn - $w/2.0 + 0.155}] w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    return $c
}
proc pfet {x w l} {
    global ypb
    set c [expr {$x + $l/2.0 + 0.29}]
    dev sky130_fd_pr__pfet_01v8_lvt 0 $c [expr {$ypb + $w/2.0 - 0.18}] w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    return $c
}
# stripes: the left one (source) to its rail; the right one joined to the gate (diodes, dummies)
proc nsrc {c l} {
    global ytn
    set s [expr {$c - $l/2.0 - 0.145}]
    r m1 [expr {$s-0.115}] 0.3 [expr {$s+0.115}] $ytn
}
proc ndiode {c l} {
    global ytn
    set s [expr {$c + $l/2.0 + 0.145}]
    r m1 [expr {$s-0.115}] [expr {$ytn-0.1}] [expr {$s+0.115}] [expr {$ytn+0.44}]
    r m1 [expr {$c+$l/2.0-0.2}] [expr {$ytn+0.16}] [expr {$s+0.115}] [expr {$ytn+0.44}]
}
proc psrc {c l} {
    global ypb yvdd
    set s [expr {$c - $l/2.0 - 0.145}]
    r m1 [expr {$s-0.115}] $ypb [expr {$s+0.115}] [expr {$yvdd+0.3}]
}
proc pdiode {c l} {
    global ypb
    set s [expr {$c + $l/2.0 + 0.145}]
    r m1 [expr {$s-0.115}] [expr {$ypb-0.435}] [expr {$s+0.115}] [expr {$ypb+0.1}]
    r m1 [expr {$c+$l/2.0-0.2}] [expr {$ypb-0.435}] [expr {$s+0.115}] [expr {$ypb-0.205}]
}

proc bias {} {
    global ytn ypb yvdd
    load bias
    edit
    set g 0.5
    set ytn 3.2
    set ypb 8.8
    set yvdd 11.4
    # channel tracks (m1) to the ports at the right edge, 1.6 apart
    set yI 4.4
    set yN 6.0

    # nfet row: dummy, MN0 2/20, MN1 1/20, MN2 1/20, dummy; dummies L 1, each as wide as its
    # neighbour, all of it on VSS
    set x 0.4
    set cd0 [nfet $x 2 1];       set x [expr {$cd0 + 0.79 + $g}]
    set cn0 [nfet $x 2 20];      set x [expr {$cn0 + 10.29 + $g}]
    set cn1 [nfet $x 1 20];      set x [expr {$cn1 + 10.29 + $g}]
    set cn2 [nfet $x 1 20];      set x [expr {$cn2 + 10.29 + $g}]
    set cd1 [nfet $x 1 1];       set xn [expr {$cd1 + 0.79}]
    foreach {c l} [list $cd0 1 $cn0 20 $cn1 20 $cn2 20 $cd1 1] { nsrc $c $l }
    foreach {c l} [list $cd0 1 $cn0 20 $cn2 20 $cd1 1] { ndiode $c $l }
    foreach c [list $cd0 $cd1] { nsrc [expr {$c + 1.29}] 1 }
    # MN0's and MN1's gates: IBIAS
    r m1 [expr {$cn0-9.98}] [expr {$ytn+0.16}] [expr {$cn1+9.98}] [expr {$ytn+0.44}]

    # pfet row, 2 um right of the nfet row so that no drain riser meets another: dummy,
    # MP1, MP2 (2/20 each), dummy; dummies 2/1, all of it on VDD
    set x 2.4
    set cq0 [pfet $x 2 1];       set x [expr {$cq0 + 0.79 + $g}]
    set cp1 [pfet $x 2 20];      set x [expr {$cp1 + 10.29 + $g}]
    set cp2 [pfet $x 2 20];      set x [expr {$cp2 + 10.29 + $g}]
    set cq1 [pfet $x 2 1]
    foreach {c l} [list $cq0 1 $cp1 20 $cp2 20 $cq1 1] { psrc $c $l }
    foreach {c l} [list $cq0 1 $cp1 20 $cq1 1] { pdiode $c $l }
    foreach c [list $cq0 $cq1] { psrc [expr {$c + 1.29}] 1 }
    # the gates of MP1 and MP2: PB
    r m1 [expr {$cp1-9.98}] [expr {$ypb-0.435}] [expr {$cp2+9.98}] [expr {$ypb-0.205}]
    box [um $cp2] [um [expr {$ypb-0.32}]] [um $cp2] [um [expr {$ypb-0.32}]]
    label PB c m1

    # width: the nfet row's end plus 0.4
    set W [expr {ceil(($xn + 0.4) * 10) / 10.0}]

    # rails: taps under m1, nwell over the pfets up to the top edge
    tapstrip psd psc 0.2 0.13 [expr {$W-0.2}] 0.47 0.3
    r m1 0 0 $W 0.6
    r nwell 0 [expr {$ypb-0.6}] $W [expr {$yvdd+0.6}]
    tapstrip nsd nsc 0.3 [expr {$yvdd+0.13}] [expr {$W-0.3}] [expr {$yvdd+0.42}] [expr {$yvdd+0.275}]
    r m1 0 $yvdd $W [expr {$yvdd+0.6}]
    pin VSS m1 [expr {$W/2}] 0.3
    pin VDD m1 [expr {$W/2}] [expr {$yvdd+0.3}]

    # drains: v1 at the middle of each stripe, m2 risers to the tracks or the PB bar
    set dn0 [expr {$cn0+10.145}]
    set dn1 [expr {$cn1+10.145}]
    set dn2 [expr {$cn2+10.145}]
    set dp2 [expr {$cp2+10.145}]
    set ymn0 [expr {$ytn-1.0}]
    set ymn1 [expr {$ytn-0.5}]
    set ymp [expr {$ypb+1.0}]
    set ypg [expr {$ypb-0.32}]
    foreach {x y1 y2} [list $dn0 $ymn0 $yI  $dn1 $ymn1 $ypg  $dn2 $ymn1 $yN  $dp2 $ymp $yN] {
        v1 $x $y1
        v1 $x $y2
        r m2 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
    }
    # tracks, each ending in a v1 and an m2 stub at the right edge
    foreach {name y x0} [list IBIAS $yI $dn0 NREF $yN $dp2] {
        set xv [expr {$W-0.5}]
        r m1 [expr {$x0-0.16}] [expr {$y-0.16}] [expr {$xv+0.16}] [expr {$y+0.16}]
        v1 $xv $y
        r m2 [expr {$xv-0.16}] [expr {$y-0.16}] $W [expr {$y+0.16}]
        pin $name m2 [expr {$W-0.1}] $y
    }
    puts "bias: size [format %.2f $W] x [format %.2f [expr {$yvdd+0.6}]] um"
}

bias
finish bias
