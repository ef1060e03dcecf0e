# phosc_core (Magic): sense, gain array, starving mirror and ring, placed and wired by straight strips.
# Run from the project root by `make layout`; writes build/layout/phosc_core.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set prefix core_g
source [file join $root layout gain_array.tcl]

# a port raised to m5 from a lower metal, for the macro's strips over the core
proc riser {name from x y} {
    for {set k $from} {$k < 5} {incr k} { v$k $x $y }
    sq m5 $x $y 1.0
    pin $name m5 $x $y
}

# MOS devices centred at (cx, cy), gates contacted at the bottom only, so that
# source and drain stripes can leave upwards. The generator's w is one finger's width.
proc mos {type orient cx cy w l nf} {
    dev $type $orient $cx $cy w $w l $l nf $nf m 1 guard 0 topc 0 botc 1
}

# M_IS: four fingers (W 4, L 4) between two dummy fingers tied to the source;
# R_S: four L 13 segments in series between two dummy segments tied to VSS.
# (sx, sy) is the centre of M_IS.
proc sense {sx sy} {
    set p 4.29
    mos sky130_fd_pr__nfet_01v8 0 $sx $sy 4 4 6
    for {set i 0} {$i <= 6} {incr i} { set x($i) [expr {$sx + ($i-3)*$p}] }
    foreach i {0 1 3 5 6} {
        r m1 [expr {$x($i)-0.115}] [expr {$sy+2}] [expr {$x($i)+0.115}] [expr {$sy+3.2}]
        v1 $x($i) [expr {$sy+3.0}]
    }
    foreach i {2 4} {
        r m1 [expr {$x($i)-0.115}] [expr {$sy+2}] [expr {$x($i)+0.115}] [expr {$sy+4.0}]
        v1 $x($i) [expr {$sy+3.8}]
    }
    # gate VSG; dummy gates to their outer stripes
    r m1 [expr {$x(1)+0.165}] [expr {$sy-2.6}] [expr {$x(5)-0.165}] [expr {$sy-2.005}]
    r m1 [expr {$x(0)-0.115}] [expr {$sy-2.235}] [expr {$x(0)+0.5}] [expr {$sy-1.8}]
    r m1 [expr {$x(6)-0.5}] [expr {$sy-2.235}] [expr {$x(6)+0.115}] [expr {$sy-1.8}]
    riser VSG 1 $sx [expr {$sy-2.3}]

    set xr [expr {$sx+18.0}]
    set yr [expr {$sy-4.5}]
    dev sky130_fd_pr__res_high_po_0p69 0 $xr $yr w 0.69 l 13 nx 6 m 1 guard 0
    for {set j 0} {$j < 6} {incr j} { set c($j) [expr {$xr + ($j-2.5)*1.17}] }
    set top [expr {$yr+7.5}]
    set bot [expr {$yr-7.5}]
    # S bus to segment 1; D bus
    r m2 [expr {$x(0)-0.2}] [expr {$sy+2.8}] [expr {$c(1)+0.3}] [expr {$sy+3.2}]
    v1 $c(1) [expr {$sy+3.0}]
    r m2 [expr {$x(2)-0.2}] [expr {$sy+3.6}] [expr {$x(4)+0.2}] [expr {$sy+4.0}]
    # series straps: 1-2 bottom, 2-3 top, 3-4 bottom; 4 and dummy 5 top to VSS
    r m1 [expr {$c(1)-0.295}] [expr {$bot-0.5}] [expr {$c(2)+0.295}] [expr {$bot+0.5}]
    r m1 [expr {$c(2)-0.295}] [expr {$top-0.5}] [expr {$c(3)+0.295}] [expr {$top+0.5}]
    r m1 [expr {$c(3)-0.295}] [expr {$bot-0.5}] [expr {$c(4)+0.295}] [expr {$bot+0.5}]
    r m1 [expr {$c(4)-0.295}] [expr {$top-0.5}] [expr {$c(5)+0.295}] [expr {$top+0.5}]
    # VSS: buses above and below R_S, a trunk at its right, a tap under M_IS
    set vx [expr {$xr+4.0}]
    set vtop [expr {$sy+4.8}]
    set vbot [expr {$bot-0.6}]
    r m2 [expr {$c(0)-0.3}] [expr {$vtop-0.2}] [expr {$vx+0.2}] [expr {$vtop+0.2}]
    r m2 [expr {$c(0)-0.3}] [expr {$vbot-0.2}] [expr {$vx+0.2}] [expr {$vbot+0.2}]
    r m2 [expr {$vx-0.2}] [expr {$vbot-0.2}] [expr {$vx+0.2}] [expr {$vtop+0.2}]
    foreach j {0 5} {
        v1 $c($j) [expr {$top+0.8}]
        r m2 [expr {$c($j)-0.16}] [expr {$top+0.64}] [expr {$c($j)+0.16}] $vtop
        v1 $c($j) $vbot
    }
    ptap [expr {$x(0)-0.3}] [expr {$sy-3.6}] [expr {$x(6)+0.3}] [expr {$sy-3.0}]
    v1 [expr {$x(6)-0.1}] [expr {$sy-3.3}]
    r m2 [expr {$x(6)-0.1}] [expr {$sy-3.45}] [expr {$vx+0.2}] [expr {$sy-3.15}]
    return [list D [list $x(2) [expr {$sy+3.8}]] VSS [list $vx $vtop]]
}

# Bottom devices of the starving mirror: W 24 L 12 each, as two W 12 fingers in two rows,
# row A  D 1 2 3, row B  3 2 1 D (turned over, shifted 1.5 um so that no stripe of A
# meets one of B), all sources on VSS, all gates on IN. The drains X_D, X_1..X_3 meet
# on m2 tracks between the rows. (x0, yA) is the centre of row A's first pair; h is half a
# finger's width, p the stripe pitch (L + 0.29).
proc mirror {x0 yA} {
    set h 6.0
    set p 12.29
    set yB [expr {$yA+2*$h+4.9}]
    set ax [list $x0 [expr {$x0+2*$p+0.92}]]
    set bx [list [expr {$x0+1.5}] [expr {$x0+2*$p+2.42}]]
    foreach x $ax { mos sky130_fd_pr__nfet_01v8 0 $x $yA 12 12 2 }
    foreach x $bx { mos sky130_fd_pr__nfet_01v8 180 $x $yB 12 12 2 }
    set t(VSS) [expr {$yA+$h+0.8}]
    set t(XD) [expr {$yA+$h+1.6}]
    set t(X1) [expr {$yA+$h+2.4}]
    set t(X2) [expr {$yA+$h+3.2}]
    set t(X3) [expr {$yA+$h+4.0}]
    set a [list XD VSS X1 X2 VSS X3]
    set b [list X3 VSS X2 X1 VSS XD]
    set i 0
    foreach x $ax {
        foreach d [list -$p 0 $p] {
            set sx [expr {$x+$d}]
            set n [lindex $a $i]
            r m1 [expr {$sx-0.115}] [expr {$yA+$h}] [expr {$sx+0.115}] $t($n)
            v1 $sx $t($n)
            lappend xs($n) $sx
            incr i
        }
    }
    set i 0
    foreach x $bx {
        foreach d [list -$p 0 $p] {
            set sx [expr {$x+$d}]
            set n [lindex $b $i]
            r m1 [expr {$sx-0.115}] $t($n) [expr {$sx+0.115}] [expr {$yB-$h}]
            v1 $sx $t($n)
            lappend xs($n) $sx
            incr i
        }
    }
    # gate bars, joined at the left by the IN strip
    set xl [expr {$x0-$p-1.31}]
    r m1 $xl [expr {$yA-$h-0.5}] [expr {[lindex $ax 1]+$p+0.51}] [expr {$yA-$h-0.005}]
    r m1 $xl [expr {$yB+$h+0.005}] [expr {[lindex $bx 1]+$p-0.165}] [expr {$yB+$h+0.5}]
    r m1 $xl [expr {$yA-$h-0.5}] [expr {$xl+0.4}] [expr {$yB+$h+0.5}]
    # taps under row A and over row B, joined at the right with the VSS track
    set xe [expr {[lindex $bx 1]+$p+1.51}]
    ptap [expr {$x0-$p-0.41}] [expr {$yA-$h-1.9}] [expr {$xe+0.2}] [expr {$yA-$h-1.3}]
    ptap [expr {$x0-$p+1.29}] [expr {$yB+$h+1.0}] [expr {$xe+0.2}] [expr {$yB+$h+1.6}]
    r m2 [expr {$x0-$p-0.41}] [expr {$yA-$h-1.8}] [expr {$xe+0.2}] [expr {$yA-$h-1.4}]
    for {set x [expr {$x0-$p+0.09}]} {$x < $xe} {set x [expr {$x+5.0}]} { v1 $x [expr {$yA-$h-1.6}] }
    v1 $xe [expr {$yA-$h-1.6}]
    # the VSS track and the upper tap to an m3 riser at the right edge (the X tracks cross it
    # on m2); the lower tap's line leaves to the VSS spine
    v1 $xe [expr {$yB+$h+1.3}]
    v2 $xe [expr {$yB+$h+1.3}]
    v2 $xe $t(VSS)
    r m3 [expr {$xe-0.2}] [expr {$yA-$h+2.3}] [expr {$xe+0.2}] [expr {$yB+$h+1.3}]
    # the VSS track down to the lower tap's line on m2 (the IN strip crosses here on m3), so that
    # the sources reach VSS by metal, not only through the substrate
    r m2 [expr {$xe-0.2}] [expr {$yA-$h-1.8}] [expr {$xe+0.2}] $t(VSS)
    lappend xs(VSS) $xe
    return [list yB $yB h $h tracks [array get t] spans [array get xs] inx [expr {$xl+0.2}] \
        in [list [expr {[lindex $ax 1]+$p+0.21}] [expr {$yA-$h-0.25}]] \
        vss [list $xe [expr {$yA-$h-1.6}]] right [expr {$xe+0.2}] top [expr {$yB+$h+1.6}]]
}

# One ring stage at (xs, ys), the centre of its pfet: MP (hvt, W 24 as two 12 um fingers,
# L 0.35) over MN (W 1, L 0.15, turned over so that the two gates meet), with C_N
# (MIM 5.4 x 6.57) over MP, its top plate on the stage's output. Every stage is drawn
# by this one procedure, so all three have the same wiring to their caps.
# Output, input and S_k leave downwards on m2 at xs, xs-1.3 and xs+1.2.
proc stage {xs ys} {
    mos sky130_fd_pr__pfet_01v8_hvt 0 $xs $ys 12 0.35 2
    foreach d {-0.64 0.64} {
        r m1 [expr {$xs+$d-0.115}] [expr {$ys+6.0}] [expr {$xs+$d+0.115}] [expr {$ys+6.9}]
    }
    r m1 [expr {$xs-0.475}] [expr {$ys-6.995}] [expr {$xs+0.475}] [expr {$ys-6.025}]
    r m1 [expr {$xs-1.46}] [expr {$ys-6.5}] $xs [expr {$ys-6.025}]
    v1 [expr {$xs-1.3}] [expr {$ys-6.26}]
    mos sky130_fd_pr__nfet_01v8 180 $xs [expr {$ys-7.5}] 1 0.15 1
    r m1 [expr {$xs-0.335}] [expr {$ys-8.86}] [expr {$xs-0.105}] [expr {$ys-7.3}]
    v1 [expr {$xs-0.22}] [expr {$ys-8.7}]
    r m1 [expr {$xs+0.105}] [expr {$ys-9.45}] [expr {$xs+0.335}] [expr {$ys-7.3}]
    r m1 [expr {$xs+0.105}] [expr {$ys-9.45}] [expr {$xs+1.36}] [expr {$ys-9.15}]
    v1 [expr {$xs+1.2}] [expr {$ys-9.3}]
    # output: MP's middle stripe, MN's drain, and the cap's top plate
    v1 $xs [expr {$ys-5.0}]
    r m2 [expr {$xs-0.16}] [expr {$ys-8.86}] [expr {$xs+0.16}] [expr {$ys-5.0}]
    dev sky130_fd_pr__cap_mim_m3_1 0 $xs $ys w 4.7 l 6.57
    # the island under the plate keeps 1.34 um from the cap (capm.11)
    v2 $xs [expr {$ys-5.0}]
    v3 $xs [expr {$ys-5.0}]
    r m4 [expr {$xs-0.3}] [expr {$ys-5.25}] [expr {$xs+0.3}] [expr {$ys-2.9}]
    # bottom plate to the VSS rail
    r m3 [expr {$xs-1.0}] [expr {$ys+3.3}] [expr {$xs+1.0}] [expr {$ys+9.4}]
}

# Cascode (W 8 L 0.5 as two fingers) and keeper (lvt, W 4, L 0.5) of output k, centred at
# (xc, yc): the cascode's outer stripes are its drain S_k, joined on an m2 strap with the
# keeper's source; its middle stripe, the source X_k, rises to the X_k riser. The cascode's gate
# pads join below it and drop to the VCAS bar (m1, 2.8 to 3.2 um below yc); the keeper's gate
# rises through a via and drops on m2 to the VKEEP line (3.6 to 4.0 um below yc), crossing the
# bar. The keeper's drain rises to VDD. Without the keeper it is the diode's cascode, its
# outer stripes up to IN.
proc cascode {xc yc keeper} {
    mos sky130_fd_pr__nfet_01v8 0 $xc $yc 4 0.5 2
    r m1 [expr {$xc-0.625}] [expr {$yc-2.235}] [expr {$xc+0.625}] [expr {$yc-2.005}]
    r m1 [expr {$xc-0.2}] [expr {$yc-3.2}] [expr {$xc+0.2}] [expr {$yc-2.005}]
    # X_k: the middle stripe up to the riser's via
    r m1 [expr {$xc-0.115}] [expr {$yc+2}] [expr {$xc+0.115}] [expr {$yc+4.16}]
    v1 $xc [expr {$yc+4.0}]
    v2 $xc [expr {$yc+4.0}]
    if {!$keeper} {
        foreach d {-0.79 0.79} {
            r m1 [expr {$xc+$d-0.115}] [expr {$yc+2}] [expr {$xc+$d+0.115}] [expr {$yc+4.96}]
            v1 [expr {$xc+$d}] [expr {$yc+4.8}]
            v2 [expr {$xc+$d}] [expr {$yc+4.8}]
        }
        return
    }
    set xk [expr {$xc+2.3}]
    mos sky130_fd_pr__nfet_01v8_lvt 0 $xk $yc 4 0.5 1
    foreach x [list [expr {$xc-0.79}] [expr {$xc+0.79}] [expr {$xk-0.395}]] {
        r m1 [expr {$x-0.115}] [expr {$yc+2}] [expr {$x+0.115}] [expr {$yc+2.91}]
        v1 $x [expr {$yc+2.75}]
    }
    r m2 [expr {$xc-0.95}] [expr {$yc+2.59}] [expr {$xk-0.235}] [expr {$yc+2.91}]
    v1 $xk [expr {$yc-2.12}]
    r m2 [expr {$xk-0.16}] [expr {$yc-4.0}] [expr {$xk+0.16}] [expr {$yc-2.12}]
    r m1 [expr {$xk+0.28}] [expr {$yc+2}] [expr {$xk+0.51}] [expr {$yc+4.96}]
    v1 [expr {$xk+0.395}] [expr {$yc+4.8}]
    v2 [expr {$xk+0.395}] [expr {$yc+4.8}]
}

# The starving mirror's bias lines, right of its bottom devices (xr is their right edge, Y
# the base of the mirror): MNK (3/12) at the bottom, MCR (1/16), MKR (lvt 32/0.5 as eight
# fingers), MNV (3/12) in the band of the X tracks, then MPT (hvt 3/0.35) and MPD, MPE
# (pfet 2/4) in one nwell; each device's terminals run out on m1 to one m2 column a net (VDD,
# C, G, VKEEP, VCAS, IN, PD), and RK (two L 13 segments in series) stands right of the
# columns. The two MIMs (30 x 16.5) lie over the bottom devices' left half, bottom plates
# joined to VSS, top plates out on m4 to the VCAS and VKEEP columns. ycas and ykeep are
# the heights of the VCAS bar and the VKEEP line under the cascodes, which the columns reach.
proc biaslines {X Y xr ycas ykeep} {
    set xe [expr {$xr-0.2}]
    set cx [dict create VDD [expr {$xr+14.65}] C [expr {$xr+15.65}] G [expr {$xr+16.65}] \
        K [expr {$xr+17.65}] V [expr {$xr+18.65}] I [expr {$xr+19.65}] P [expr {$xr+20.65}]]
    foreach n {VDD C G K V I P} { set c($n) [dict get $cx $n] }
    # a terminal's m1 run from x0 to its column at height y, and its via
    proc stub {x0 y xc} {
        r m1 [expr {min($x0,$xc)-0.115}] [expr {$y-0.2}] [expr {max($x0,$xc)+0.16}] [expr {$y+0.2}]
        v1 $xc $y
    }
    # MNK: gate on the mirror's IN bar, extended; source to VSS, drain to C
    set x [expr {$xr+8.35}]; set y [expr {$Y+3.6}]
    mos sky130_fd_pr__nfet_01v8 0 $x $y 3 12 1
    r m1 [expr {$xr-3.0}] [expr {$Y+1.5}] [expr {$x+5.98}] [expr {$Y+1.995}]
    r m1 [expr {$x-5.98}] [expr {$Y+1.9}] [expr {$x+5.98}] [expr {$Y+2.095}]
    stub [expr {$x-6.145}] [expr {$Y+4.5}] $xe
    v2 $xe [expr {$Y+4.5}]
    stub [expr {$x+6.145}] $y $c(C)
    set yl(C) $y
    # a substrate tap between MNK and MCR, within 15 um of both (LU.2), to the VSS riser
    ptap [expr {$xe+0.9}] [expr {$Y+6.1}] [expr {$xr+17.6}] [expr {$Y+6.7}]
    r m1 [expr {$xe-0.16}] [expr {$Y+6.22}] [expr {$xe+1.1}] [expr {$Y+6.58}]
    v1 $xe [expr {$Y+6.4}]
    v2 $xe [expr {$Y+6.4}]
    # MCR: the VCAS diode (1/16), gate pad joined to its drain
    set x [expr {$xr+9.1}]; set y [expr {$Y+8.0}]
    mos sky130_fd_pr__nfet_01v8 0 $x $y 1 16 1
    r m1 [expr {$x+7.75}] [expr {$y-0.735}] [expr {$x+8.26}] [expr {$y-0.25}]
    stub [expr {$x-8.145}] [expr {$y+0.2}] $xe
    v2 $xe [expr {$y+0.2}]
    stub [expr {$x+8.145}] [expr {$y+0.2}] $c(V)
    set yl(V) [expr {$y+0.2}]
    # MKR: eight fingers of 4/0.5; gate pads joined to G; even stripes (source, C) by vias and an
    # m2 strap into the C column, odd stripes (drain, VKEEP) on an m1 strap out to the VKEEP column
    set x [expr {$xr+5.25}]; set y [expr {$Y+12.5}]
    mos sky130_fd_pr__nfet_01v8_lvt 0 $x $y 4 0.5 8
    r m1 [expr {$x-3.625}] [expr {$y-2.235}] [expr {$c(G)+0.16}] [expr {$y-2.005}]
    v1 $c(G) [expr {$y-2.12}]
    set yl(G) [expr {$y-2.12}]
    for {set i 0} {$i <= 8} {incr i} {
        set sx [expr {$x+($i-4)*0.79}]
        if {$i % 2 == 0} {
            r m1 [expr {$sx-0.115}] [expr {$y+2}] [expr {$sx+0.115}] [expr {$y+2.5}]
            v1 $sx [expr {$y+2.4}]
        } else {
            r m1 [expr {$sx-0.115}] [expr {$y+2}] [expr {$sx+0.115}] [expr {$y+3.3}]
        }
    }
    r m2 [expr {$x-3.32}] [expr {$y+2.24}] [expr {$c(C)+0.16}] [expr {$y+2.56}]
    stub [expr {$x-2.37}] [expr {$y+3.1}] $c(K)
    set yl(K) [expr {$y+3.1}]
    # MPT: gate C, source VDD through the tap, drain G
    set x [expr {$xr+4.75}]
    set yy [expr {$Y+22.0}]
    mos sky130_fd_pr__pfet_01v8_hvt 0 $x $yy 3 0.35 1
    r m1 [expr {$x-0.155}] [expr {$yy-1.755}] [expr {$c(C)+0.16}] [expr {$yy-1.525}]
    v1 $c(C) [expr {$yy-1.64}]
    set ytop(C) [expr {$yy-1.64}]
    stub [expr {$x+0.32}] [expr {$yy+0.2}] $c(G)
    set ytop(G) [expr {$yy+0.2}]
    r m1 [expr {$x-1.3}] [expr {$yy-0.2}] [expr {$x-0.205}] [expr {$yy+0.2}]
    # MPD (diode) and MPE (2/4): VCAS's own current, a copy of MNV's I_R/8; sources to the tap
    set xp [expr {$xr+7.25}]
    set yd [expr {$Y+26.0}]
    set ye [expr {$Y+29.6}]
    mos sky130_fd_pr__pfet_01v8 0 $xp $yd 2 4 1
    r m1 [expr {$xp+1.8}] [expr {$yd-1.255}] [expr {$xp+2.26}] [expr {$yd-0.7}]
    stub [expr {$xp+2.145}] [expr {$yd+0.2}] $c(P)
    mos sky130_fd_pr__pfet_01v8 0 $xp $ye 2 4 1
    r m1 [expr {$xp-1.98}] [expr {$ye-1.255}] [expr {$c(P)+0.16}] [expr {$ye-1.025}]
    v1 $c(P) [expr {$ye-1.14}]
    set ytop(P) [expr {$ye-1.14}]
    stub [expr {$xp+2.145}] [expr {$ye+0.2}] $c(V)
    set ytop(V) [expr {$ye+0.2}]
    foreach y [list $yd $ye] {
        r m1 [expr {$x-1.3}] [expr {$y-0.2}] [expr {$xp-2.03}] [expr {$y+0.2}]
    }
    r nwell [expr {$x-1.9}] [expr {$Y+19.9}] [expr {$xp+2.9}] [expr {$Y+31.3}]
    ntap [expr {$x-1.5}] [expr {$Y+20.7}] [expr {$x-0.9}] [expr {$Y+31.0}]
    # the tap to the VDD column, and a via stack for the strip to the VDD spine
    set yv [expr {$Y+24.3}]
    stub [expr {$x-1.2}] $yv $c(VDD)
    v2 $c(VDD) $yv
    # MNV: a second uncascoded 1/8 copy of the bottoms (gate IN from the IN column), drain PD,
    # source to the VSS riser under the X2 track
    set x [expr {$xr+8.35}]; set y [expr {$Y+17.7}]
    mos sky130_fd_pr__nfet_01v8 0 $x $y 3 12 1
    r m1 [expr {$x-5.98}] [expr {$y-1.735}] [expr {$c(I)+0.16}] [expr {$y-1.505}]
    v1 $c(I) [expr {$y-1.62}]
    set ytop(I) [expr {$y-1.62}]
    stub [expr {$x-6.145}] [expr {$Y+16.6}] $xe
    v2 $xe [expr {$Y+16.6}]
    stub [expr {$x+6.145}] $y $c(P)
    set yl(P) $y
    v2 $c(I) [expr {$Y+1.75}]
    # RK: two L 13 segments side by side, in series by a strap at the bottom; seg 0 to G, seg 1 to VKEEP
    set xk [expr {$xr+23.65}]; set yk [expr {$Y+14.0}]
    dev sky130_fd_pr__res_high_po_0p35 0 $xk $yk w 0.35 l 13 nx 2 m 1 guard 0
    set sx0 [expr {$xk-0.415}]
    set sx1 [expr {$xk+0.415}]
    set bot [expr {$yk-7.5}]
    set top [expr {$yk+7.5}]
    r m1 [expr {$sx0-0.125}] [expr {$bot-0.25}] [expr {$sx1+0.125}] [expr {$bot+0.25}]
    r m1 [expr {$c(G)-0.16}] [expr {$top-0.9}] [expr {$sx0+0.125}] [expr {$top-0.5}]
    v1 $c(G) [expr {$top-0.7}]
    set yg2 [expr {$top-0.7}]
    v1 $sx1 [expr {$top-0.3}]
    r m2 [expr {$sx1-0.16}] [expr {$top-0.46}] [expr {$sx1+0.16}] [expr {$ykeep+0.2}]
    # columns
    r m2 [expr {$c(C)-0.16}] [expr {$yl(C)-0.16}] [expr {$c(C)+0.16}] [expr {$ytop(C)+0.16}]
    r m2 [expr {$c(G)-0.16}] [expr {$yl(G)-0.16}] [expr {$c(G)+0.16}] [expr {max($yg2, $ytop(G))+0.16}]
    r m2 [expr {$c(K)-0.16}] [expr {$yl(K)-0.16}] [expr {$c(K)+0.16}] [expr {$ykeep+0.2}]
    r m2 [expr {$c(V)-0.16}] [expr {$yl(V)-0.16}] [expr {$c(V)+0.16}] [expr {$ytop(V)+0.16}]
    r m2 [expr {$c(I)-0.2}] [expr {$Y+1.55}] [expr {$c(I)+0.2}] [expr {$ytop(I)+0.16}]
    r m2 [expr {$c(P)-0.16}] [expr {$yl(P)-0.16}] [expr {$c(P)+0.16}] [expr {$ytop(P)+0.16}]
    # the labels of the two lines, on their columns
    netlabel VCAS metal2 $c(V) [expr {$Y+16.0}]
    netlabel VKEEP metal2 $c(K) [expr {$Y+16.0}]
    # VCAS rises on m1 from its column's top to the bar
    r m1 [expr {$c(V)-0.16}] [expr {$ytop(V)-0.16}] [expr {$c(V)+0.16}] [expr {$ycas+0.2}]
    # the MIMs: VCAS's over the mirror's row A, VKEEP's over row B; top plates out on m4
    set mx [expr {$X+16.85}]
    # (capm 1.34 um clear of the gain array's m3 at its top edge, Y - 0.5)
    foreach {my n yr} [list [expr {$Y+9.15}] V [expr {$Y+10.4}] [expr {$Y+27.25}] K [expr {$Y+20.4}]] {
        dev sky130_fd_pr__cap_mim_m3_1 180 $mx $my w 30 l 16.5
        r m4 [expr {$mx+14.0}] [expr {$yr-0.3}] [expr {$c($n)+0.3}] [expr {$yr+0.3}]
        v2 $c($n) $yr
        v3 $c($n) $yr
    }
    # bottom plates joined, and to the mirror's VSS line under row A
    r m3 [expr {$mx-15.2}] [expr {$Y+17.4}] [expr {$mx-12.8}] [expr {$Y+19.0}]
    r m2 [expr {$mx-15.85}] [expr {$Y+0.2}] [expr {$mx-15.0}] [expr {$Y+0.6}]
    v2 [expr {$mx-15.65}] [expr {$Y+0.4}]
    r m3 [expr {$mx-15.9}] [expr {$Y+0.15}] [expr {$mx-15.4}] [expr {$Y+1.0}]
    return [dict create vcas_x [expr {$c(V)+0.16}] vkeep_x [expr {$sx1+0.16}] vdd [list $c(VDD) $yv]]
}

proc phosc_core {} {
    # the gain array's cell, its size in um and its ports (label boxes and layers)
    gain_array
    load gain_dac
    box 1um 0 1um 0
    set u [lindex [box values] 0]
    select top cell
    lassign [lmap v [box values] {expr {double($v)/$u}}] gx1 gy1 gx2 gy2
    foreach p {VDD VSS D OUT G[5] G[4] G[3] G[2] G[1] G[0]} {
        findlabel $p
        set b [lmap v [box values] {expr {double($v)/$u}}]
        select area labels
        set gport($p) [list {*}$b [lindex [setlabel layer] 0]]
        select clear
    }

    load phosc_core
    edit
    # the gain array at the origin; above it the mirror, the cascodes, and sense (left)
    # beside the ring (right); spines at its right edge join its ports to the blocks
    set ox [expr {-$gx1}]
    set oy [expr {-$gy1}]
    box [um $ox] [um $oy] [um $ox] [um $oy]
    getcell gain_dac child 0 0
    foreach p [array names gport] {
        lassign $gport($p) x1 y1 x2 y2 layer
        set gport($p) [list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}] $layer]
    }
    # X puts the blocks' left edge (the mirror's IN strip) on the array's left edge
    set X 0.65
    set Y [expr {$gy2-$gy1+0.5}]

    set m [mirror [expr {$X+13.6}] [expr {$Y+8.0}]]
    array set mt [dict get $m tracks]
    array set ms [dict get $m spans]
    set yB [dict get $m yB]
    set xr [dict get $m right]

    set xs1 [expr {$X+46.0}]
    set P 10.0
    set yC [expr {[dict get $m top]+4.1}]
    set yR [expr {$yC+17.8}]
    set s [sense [expr {$X+14.0}] [expr {$yR-6.6}]]
    # cascodes under the stages; X_k risers on m3 from the tracks to the cascode sources
    set xcD [expr {$xs1+0.16-4.0}]
    cascode $xcD $yC 0
    set rx(XD) $xcD
    for {set k 0} {$k < 3} {incr k} {
        set xc [expr {$xs1+$k*$P+0.16}]
        cascode $xc $yC 1
        set rx(X[expr {$k+1}]) $xc
    }
    # the X nets are the starving mirror's own: labelled with its instance's name, so that a
    # probe v(xdut.xcore.xstarve.x1) names the same net on the schematic and on the drawing
    foreach n {XD X1 X2 X3} {
        set xlo [tcl::mathfunc::min {*}$ms($n) $rx($n)]
        set xhi [tcl::mathfunc::max {*}$ms($n) $rx($n)]
        r m2 [expr {$xlo-0.2}] [expr {$mt($n)-0.2}] [expr {$xhi+0.2}] [expr {$mt($n)+0.2}]
        v2 $rx($n) $mt($n)
        netlabel xstarve_$n metal2 $rx($n) $mt($n)
        r m3 [expr {$rx($n)-0.2}] $mt($n) [expr {$rx($n)+0.2}] [expr {$yC+4.16}]
    }
    r m2 [expr {[lindex $ms(VSS) 0]-0.2}] [expr {$mt(VSS)-0.2}] [expr {[lindex $ms(VSS) end]+0.2}] [expr {$mt(VSS)+0.2}]
    # a substrate tap over the cascodes, within 15 um of the ring's nfets (LU.2), joined to the
    # mirror's upper tap by an m4 drop left of the ring's tracks
    set yt [expr {$yC+5.8}]
    ptap [expr {$xcD+0.7}] [expr {$yt-0.3}] [expr {$xs1+2*$P+5.5}] [expr {$yt+0.3}]
    set xt [expr {$xcD+1.19}]
    set ymt [expr {[dict get $m top]-0.3}]
    foreach y [list $yt $ymt] { v1 $xt $y; v2 $xt $y; v3 $xt $y }
    r m4 [expr {$xt-0.3}] [expr {$ymt-0.25}] [expr {$xt+0.3}] [expr {$yt+0.25}]
    # the bias lines under the cascodes: VCAS (m1) to their gates, VKEEP (m2) to the keepers'
    set b [biaslines $X $Y $xr [expr {$yC-3.0}] [expr {$yC-3.8}]]
    r m1 [expr {$xcD-0.8}] [expr {$yC-3.2}] [dict get $b vcas_x] [expr {$yC-2.8}]
    r m2 [expr {$xs1+0.16+2.3-0.16}] [expr {$yC-4.0}] [dict get $b vkeep_x] [expr {$yC-3.6}]

    # ring: three stages at pitch P; below them n1 and n2 share one m3 row, A (the way
    # back) has its own row 1 um away, each strip only as long as it must be
    set tr(n1) [expr {$yR-10.4}]
    set tr(n2) $tr(n1)
    set tr(A) [expr {$yR-11.8}]
    set ins {A n1 n2}
    set outs {n1 n2 A}
    r m3 [expr {$xs1-0.25}] [expr {$tr(n1)-0.2}] [expr {$xs1+$P-1.05}] [expr {$tr(n1)+0.2}]
    r m3 [expr {$xs1+$P-0.25}] [expr {$tr(n2)-0.2}] [expr {$xs1+2*$P-1.05}] [expr {$tr(n2)+0.2}]
    r m3 [expr {$xs1-1.55}] [expr {$tr(A)-0.2}] [expr {$xs1+2*$P+0.25}] [expr {$tr(A)+0.2}]
    for {set k 0} {$k < 3} {incr k} {
        set xs [expr {$xs1+$k*$P}]
        stage $xs $yR
        set in [lindex $ins $k]
        set out [lindex $outs $k]
        r m2 [expr {$xs-1.46}] $tr($in) [expr {$xs-1.14}] [expr {$yR-6.26}]
        v2 [expr {$xs-1.3}] $tr($in)
        r m2 [expr {$xs-0.16}] $tr($out) [expr {$xs+0.16}] [expr {$yR-8.86}]
        v2 $xs $tr($out)
        r m2 [expr {$xs+1.04}] [expr {$yC+2.75}] [expr {$xs+1.36}] [expr {$yR-9.3}]
        netlabel S[expr {$k+1}] metal2 [expr {$xs+1.2}] [expr {$yR-9.6}]
    }
    # A's pad for the macro stands 3 um under the cascodes, on an m4 drop from its track, where
    # the macro's strip to the channel meets none of the buffer's rails
    set xa [expr {$xs1+$P}]
    set ya [expr {$yC-3.0}]
    v3 $xa $tr(A)
    r m4 [expr {$xa-0.3}] $ya [expr {$xa+0.3}] [expr {$tr(A)+0.25}]
    v4 $xa $ya
    sq m5 $xa $ya 1.0
    pin A m5 $xa $ya
    # nwell and its VDD tap over the pfets
    set xe [expr {$xs1+2*$P+5.5}]
    r nwell [expr {$xs1-2.5}] [expr {$yR-6.4}] [expr {$xe+0.7}] [expr {$yR+7.6}]
    ntap [expr {$xs1-2.0}] [expr {$yR+6.6}] [expr {$xe+0.4}] [expr {$yR+7.2}]
    # VDD: keeper drains (m3) and the tap, joined by m4 at the right
    set yV [expr {$yC+4.8}]
    r m3 [expr {$xs1+0.16+2.3+0.395-0.2}] [expr {$yV-0.2}] [expr {$xe+0.2}] [expr {$yV+0.2}]
    v3 $xe $yV
    set yVt [expr {$yR+6.9}]
    v1 $xe $yVt
    v2 $xe $yVt
    v3 $xe $yVt
    r m4 [expr {$xe-0.3}] [expr {$yV-0.25}] [expr {$xe+0.3}] $yVt
    # VSS rail over the caps, joined to the sense block's VSS
    set yS [expr {$yR+9.1}]
    lassign [dict get $s VSS] svx svy
    v2 $svx $svy
    r m3 [expr {$svx-0.2}] $svy [expr {$svx+0.2}] $yS

    # spines right of the gain array, one m4 strip a net, reached by m3 strips from
    # the gain array's ports (on its right edge) and from the blocks
    set sp(VSS) [expr {$gx2+$ox+1.05}]
    set sp(VDD) [expr {$sp(VSS)+1.2}]
    set sp(IN) [expr {$sp(VSS)+2.4}]
    set sp(D) [expr {$sp(VSS)+3.6}]
    set inx [dict get $m inx]
    r m1 [expr {$inx-0.2}] $yB [expr {$inx+0.2}] [expr {$yV+0.16}]
    v1 $inx $yV
    v2 $inx $yV
    r m3 [expr {$inx-0.2}] [expr {$yV-0.2}] [expr {$xcD+1.04}] [expr {$yV+0.2}]
    netlabel IN metal3 [expr {$inx+1.0}] $yV
    lassign [dict get $m in] inrx inry
    v1 $inrx $inry
    v2 $inrx $inry
    lassign [dict get $m vss] bvx bvy
    v2 $bvx $bvy
    lassign [dict get $s D] dx dy
    set yD [expr {$yS+1.1}]
    v2 $dx $dy
    r m3 [expr {$dx-0.2}] $dy [expr {$dx+0.2}] $yD
    lassign [dict get $b vdd] gvx gvy
    set strips [list VSS $bvy $bvx VSS $yS $svx VDD $yV $xe VDD $gvy $gvx IN $inry $inrx D $yD $dx]
    foreach {p n} {VSS VSS VDD VDD OUT IN D D} {
        lassign $gport($p) x1 y1 x2 y2 layer
        if {$x2 < $gx2+$ox-1.0} { error "gain_dac port $p is not on the array's right edge" }
        set x [expr {$x2-0.3}]
        set y [expr {($y1+$y2)/2}]
        switch $layer {
            metal1 { v1 $x $y; v2 $x $y }
            metal2 { v2 $x $y }
            metal3 {}
            default { error "gain_dac port $p on $layer" }
        }
        lappend strips $n $y $x
    }
    foreach {n y x} $strips {
        r m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$sp($n)+0.3}] [expr {$y+0.2}]
        v3 $sp($n) $y
        lappend ys($n) $y
    }
    foreach n {VSS VDD IN D} {
        set top($n) [expr {[tcl::mathfunc::max {*}$ys($n)]+1.0}]
        r m4 [expr {$sp($n)-0.3}] [expr {[tcl::mathfunc::min {*}$ys($n)]-0.25}] [expr {$sp($n)+0.3}] $top($n)
    }
    # VDD's pin 7 um under the cascodes, so that the macro's jumper (3 um under it) runs between
    # bias and the buffer's rails
    foreach n {VSS D} { pin $n m4 $sp($n) [expr {$top($n)-0.4}] }
    pin VDD m4 $sp(VDD) [expr {$yC-7.0}]
    foreach p {G[5] G[4] G[3] G[2] G[1] G[0]} {
        lassign $gport($p) x1 y1 x2 y2 layer
        r $layer $x1 $y1 $x2 $y2
        pin $p $layer [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]
    }
}

phosc_core
finish phosc_core
