# buffer_inverters (Magic): inverter 1, its replica, and the restoring inverters, one column each.
# Run from the project root by `make layout`; writes build/layout/buffer_inverters.gds.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]
set prefix bi_g

# One inverter column at x = c: the pfet (gate contact below) centred at yp, the nfet turned
# over (gate contact above) centred at yn. Left stripes are sources (to the rails), right
# stripes the output on an m2 strip; the gates meet on an m1 strip at c. The generator's
# stripes sit at +-(L/2 + 0.145); its diffusion at -w/2 + 0.18 (pfet) or + 0.155 (nfet) from
# the centre; its gate contact 0.205 to 0.435 (pfet) or 0.16 to 0.39 (nfet) below that.
proc column {c ptype wp lp lw wn ln} {
    global yp yn yvdd yvss
    dev $ptype 0 $c $yp w $wp l $lp nf 1 m 1 guard 0 topc 0 botc 1
    dev sky130_fd_pr__nfet_01v8 180 $c $yn w $wn l $ln nf 1 m 1 guard 0 topc 0 botc 1
    set sp [expr {$lp/2.0+0.145}]
    set sn [expr {$ln/2.0+0.145}]
    set pdb [expr {$yp-$wp/2.0+0.18}]
    set pdt [expr {$yp+$wp/2.0+0.18}]
    set ndt [expr {$yn+$wn/2.0-0.155}]
    set ndb [expr {$yn-$wn/2.0-0.155}]
    # gate strip from the nfet's contact to the pfet's
    r m1 [expr {$c-0.145}] [expr {$ndt+0.16}] [expr {$c+0.145}] [expr {$pdb-0.205}]
    # sources to the rails
    r m1 [expr {$c-$sp-0.115}] [expr {($pdb+$pdt)/2}] [expr {$c-$sp+0.115}] $yvdd
    r m1 [expr {$c-$sn-0.115}] $yvss [expr {$c-$sn+0.115}] [expr {($ndb+$ndt)/2}]
    # output strip on m2
    set ym_p [expr {($pdb+$pdt)/2}]
    set ym_n [expr {($ndb+$ndt)/2}]
    v1 [expr {$c+$sp}] $ym_p
    v1 [expr {$c+$sn}] $ym_n
    r m2 [expr {$c+max($sp,$sn)-0.16}] $ym_n [expr {$c+max($sp,$sn)+0.16}] $ym_p
    # a jog at the device whose stripe is nearer the centre
    set yj [expr {$sp < $sn ? $ym_p : $ym_n}]
    r m2 [expr {$c+min($sp,$sn)-0.16}] [expr {$yj-0.16}] [expr {$c+max($sp,$sn)+0.16}] [expr {$yj+0.16}]
    return [expr {$c+max($sp,$sn)}]
}

proc buffer_inverters {} {
    global yp yn yvdd yvss
    load buffer_inverters
    edit
    set W 19.0
    set yvss 0.6
    set yn 2.0
    set yp 4.0
    set yvdd 6.0
    set yg 2.8
    # rails: taps under m1, nwell over the pfets
    tap psd psc 0 0 $W 0.6
    r m1 0 0 $W 0.6
    r nwell -0.2 2.9 [expr {$W+0.2}] 6.9
    tap nsd nsc 0 6.0 $W 6.6
    r m1 0 6.0 $W 6.6
    pin VSS m1 [expr {$W/2}] 0.3
    pin VDD m1 [expr {$W/2}] 6.3
    # columns: replica, inverter 1, inverter 2, inverter 3
    set c0 3.0
    set c1 8.0
    set c2 12.5
    set c3 16.3
    set o0 [column $c0 sky130_fd_pr__pfet_01v8_lvt 0.55 1 0 0.42 4]
    set o1 [column $c1 sky130_fd_pr__pfet_01v8_lvt 0.55 1 0 0.42 2]
    set o2 [column $c2 sky130_fd_pr__pfet_01v8_lvt 1 0.35 0 0.42 2]
    set o3 [column $c3 sky130_fd_pr__pfet_01v8 1 0.15 0 0.42 0.15]
    # y to inverter 2's gate, z to inverter 3's
    r m2 [expr {$o1-0.16}] [expr {$yg-0.16}] [expr {$c2+0.16}] [expr {$yg+0.16}]
    v1 $c2 $yg
    netlabel y metal2 [expr {($o1+$c2)/2}] $yg
    # (inverter 3's output strip is 0.22 from its gate: z lands 0.5 to the left, on m1)
    r m2 [expr {$o2-0.16}] [expr {$yg-0.16}] [expr {$c3-0.34}] [expr {$yg+0.16}]
    netlabel z metal2 [expr {($o2+$c3-0.34)/2}] $yg
    v1 [expr {$c3-0.5}] $yg
    r m1 [expr {$c3-0.66}] [expr {$yg-0.16}] [expr {$c3+0.145}] [expr {$yg+0.16}]
    # OUT: m2 to the right edge
    r m2 [expr {$o3-0.16}] [expr {$yg-0.16}] $W [expr {$yg+0.16}]
    pin OUT m2 [expr {$W-0.2}] $yg
    # VMG: the replica's gate, m2 to the left edge
    v1 $c0 $yg
    r m2 0 [expr {$yg-0.16}] [expr {$c0+0.16}] [expr {$yg+0.16}]
    pin VMG m2 0.2 $yg
    # X: m3 from the left edge to inverter 1's gate
    v1 $c1 $yg
    v2 $c1 $yg
    r m3 0 [expr {$yg-0.2}] [expr {$c1+0.25}] [expr {$yg+0.2}]
    pin X m3 0.2 $yg
    # VM: the replica's output, m3 to the left edge above X
    set yv 4.1
    v2 $o0 $yv
    r m3 0 [expr {$yv-0.2}] [expr {$o0+0.25}] [expr {$yv+0.2}]
    pin VM m3 0.2 $yv
}

buffer_inverters
finish buffer_inverters
