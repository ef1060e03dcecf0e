# buffer_coupling (Magic): R_F as 48 res_high_po segments between two dummies, above them
# inverter 0 and the MIMs C_0, C_X and C_M. Run from the project root by `make layout`;
# writes build/layout/buffer_coupling.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set prefix bc_g

proc buffer_coupling {} {
    load buffer_coupling
    edit
    set W 43.6
    # R_F: 50 segments 0.83 apart, L 105; 0 and 49 are dummies on VSS, 1 to 48 in series from
    # VM (top of 1) to X (top of 48), strapped in turn at the bottom (1-2) and the top (2-3)
    set n 50
    set p 0.83
    set x0 1.6
    set yr 56.0
    dev sky130_fd_pr__res_high_po_0p35 0 [expr {$x0+($n-1)/2.0*$p}] $yr w 0.35 l 105 nx $n m 1 guard 0
    for {set j 0} {$j < $n} {incr j} { set x($j) [expr {$x0+$j*$p}] }
    set yt [expr {$yr+53.5}]
    set yb [expr {$yr-53.5}]
    for {set k 1} {$k < 48} {incr k} {
        set y [expr {$k % 2 ? $yb : $yt}]
        r m1 [expr {$x($k)-0.125}] [expr {$y-0.5}] [expr {$x([expr {$k+1}])+0.125}] [expr {$y+0.5}]
    }
    # VSS: rail and taps along the bottom edge, an m2 spine over dummy 0 up to inverter 0,
    # an m4 spine at the right edge up to the MIMs' bottom plates
    tap psd psc 0 0 $W 0.6
    r m1 0 0 $W 0.6
    pin VSS m1 [expr {$W/2}] 0.3
    foreach j [list 0 [expr {$n-1}]] {
        r m1 [expr {$x($j)-0.125}] 0.3 [expr {$x($j)+0.125}] $yb
    }
    v1 $x0 0.3
    v1 $x0 $yt
    set yvl 113.0
    r m2 [expr {$x0-0.2}] 0.3 [expr {$x0+0.2}] $yvl
    tap psd psc 1.0 [expr {$yvl-0.3}] 3.8 [expr {$yvl+0.3}]
    v1 $x0 $yvl
    set xs [expr {$W-0.5}]
    set xd $x([expr {$n-1}])
    r m1 [expr {$xd-0.125}] [expr {$yt-0.16}] [expr {$xs+0.16}] [expr {$yt+0.16}]
    foreach y [list 0.3 $yt] { v1 $xs $y; v2 $xs $y; v3 $xs $y }
    set yvs 121.8
    r m4 [expr {$xs-0.3}] 0.05 [expr {$xs+0.3}] [expr {$yvs+0.3}]

    # MIMs over the segments' top ends: C_0 (in_n over X), C_X (X over VSS), C_M (VM over VSS)
    set yc0 119.5
    set yc 117.0
    set xc0 12.5
    set xcx 26.5
    set xcm 37.0
    dev sky130_fd_pr__cap_mim_m3_1 0 $xc0 $yc0 w 12 l 12
    dev sky130_fd_pr__cap_mim_m3_1 0 $xcx $yc w 7 l 7
    dev sky130_fd_pr__cap_mim_m3_1 0 $xcm $yc w 7 l 7
    # bottom plates of C_X and C_M (their m4 strips at the right) to the VSS m4 line
    foreach xc [list $xcx $xcm] {
        r m4 [expr {$xc+3.93}] [expr {$yc+3.0}] [expr {$xc+4.41}] [expr {$yvs+0.3}]
    }
    r m4 [expr {$xcx+3.93}] [expr {$yvs-0.3}] [expr {$xs+0.3}] [expr {$yvs+0.3}]

    # X: m3 line under the MIMs from C_0's bottom plate to the right edge; segment 48 and
    # C_X's top plate come down onto it
    set yx 111.8
    r m3 [expr {$xc0-4.0}] [expr {$yx-0.2}] $W [expr {$yx+0.2}]
    r m3 [expr {$xc0-4.0}] [expr {$yx-0.2}] [expr {$xc0-2.0}] [expr {$yc0-6.0}]
    v1 $x(48) $yt
    v2 $x(48) $yt
    r m3 [expr {$x(48)-0.25}] $yt [expr {$x(48)+0.25}] $yx
    r m4 [expr {$xcx-1.8}] $yx [expr {$xcx-1.2}] [expr {$yc-3.0}]
    v3 [expr {$xcx-1.5}] $yx
    pin X m3 [expr {$W-0.2}] $yx
    # VM: m2 line from segment 1 to the right edge; C_M's top plate comes down onto it
    set yv 111.0
    v1 $x(1) $yt
    r m2 [expr {$x(1)-0.16}] $yt [expr {$x(1)+0.16}] $yv
    r m2 [expr {$x(1)-0.16}] [expr {$yv-0.16}] $W [expr {$yv+0.16}]
    r m4 [expr {$xcm-1.3}] $yv [expr {$xcm-0.7}] [expr {$yc-3.0}]
    v3 [expr {$xcm-1.0}] $yv
    v2 [expr {$xcm-1.0}] $yv
    pin VM m2 [expr {$W-0.2}] $yv

    # inverter 0 at the top left: pfet (1.5/0.15) over the nfet (0.42/0.5, turned over)
    set c 3.5
    set yn 114.5
    set yp 116.8
    set yvdd 127.4
    dev sky130_fd_pr__pfet_01v8 0 $c $yp w 1.5 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1
    dev sky130_fd_pr__nfet_01v8 180 $c $yn w 0.42 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1
    set sp 0.22
    set sn 0.395
    set ymp [expr {$yp+0.18}]
    set ymn [expr {$yn-0.155}]
    r m1 [expr {$c-0.145}] [expr {$yn+0.055+0.16}] [expr {$c+0.145}] [expr {$yp-0.75+0.18-0.205}]
    r m1 [expr {$c-$sp-0.115}] $ymp [expr {$c-$sp+0.115}] $yvdd
    r m1 [expr {$c-$sn-0.115}] $yvl [expr {$c-$sn+0.115}] $ymn
    v1 [expr {$c+$sp}] $ymp
    v1 [expr {$c+$sn}] $ymn
    r m2 [expr {$c+$sn-0.16}] $ymn [expr {$c+$sn+0.16}] $ymp
    r m2 [expr {$c+$sp-0.16}] [expr {$ymp-0.16}] [expr {$c+$sn+0.16}] [expr {$ymp+0.16}]
    # in_n: up to m4 and across to C_0's top plate
    set yi 115.5
    v2 [expr {$c+$sn}] $yi
    v3 [expr {$c+$sn}] $yi
    r m4 [expr {$c+$sn}] [expr {$yi-0.25}] [expr {$xc0-5.0}] [expr {$yi+0.25}]
    netlabel in_n metal4 [expr {$c+$sn}] $yi
    # IN: the gates, by m1 to the left and m2 to the left edge
    set yg 115.3
    r m1 [expr {$c-0.96}] [expr {$yg-0.16}] [expr {$c+0.145}] [expr {$yg+0.16}]
    v1 [expr {$c-0.8}] $yg
    r m2 0 [expr {$yg-0.16}] [expr {$c-0.64}] [expr {$yg+0.16}]
    pin IN m2 0.2 $yg
    # VDD: rail and tap along the top edge, nwell over it and the pfet
    r nwell 0 126.8 $W 128.3
    r nwell 0 115.4 [expr {$c+1.8}] 128.3
    tap nsd nsc 0.2 $yvdd [expr {$W-0.2}] [expr {$yvdd+0.6}]
    r m1 0 $yvdd $W [expr {$yvdd+0.6}]
    pin VDD m1 [expr {$W/2}] [expr {$yvdd+0.3}]
}

buffer_coupling
finish buffer_coupling
