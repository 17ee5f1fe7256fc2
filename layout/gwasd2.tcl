set layout [file dirname [file normalize [info script]]]
source [file join $layout common.tcl]

proc ota1_cells {} {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    common_device gwasd2_ota1_mirror $pfet {w 16 l 4 nf 2 guard 0 topc 0 botc 1}
    common_device gwasd2_ota1_pair_a $pfet {w 10 l 1 nf 2 guard 0 topc 1 botc 0}
    common_device gwasd2_ota1_pair_b $pfet {w 10 l 1 nf 2 guard 0 topc 0 botc 1}
    common_device gwasd2_ota1_pcas $pfet {w 8 l 2 nf 1 guard 0 topc 0 botc 1}
    common_device gwasd2_ota1_pbias $pfet {w 4 l 4 nf 1 guard 0 topc 0 botc 1}
    common_device gwasd2_ota1_fold $nfet {w 2.67 l 6 nf 1 guard 0 topc 1 botc 0}
    common_device gwasd2_ota1_ncas $nfet {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
    common_device gwasd2_ota1_nbias $nfet {w 0.65 l 4 nf 1 guard 0 topc 1 botc 0}
    common_device gwasd2_ota1_csense sky130_fd_pr__cap_mim_m3_1 {w 7.07 l 7.07}
    common_device gwasd2_ota1_crefresh sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
    common_draw_switch
    common_draw_switch gwasd2_ota1_refresh 0.42 0.42
}

# drain strip to a metal2 bus
proc ota1_tap {x y} {common_via $x $y 1 2}

# dummy device with drain, gate and source joined on metal1 over a span of y
proc ota1_dummy {cell x y y1 y2 half} {
    common_place $cell $x $y
    common_rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# gate bar across the pads of a row, metal1
proc ota1_bar {x1 x2 y} {common_hwire m1 $x1 $x2 $y 0.24}

# pmos mirror units, one row, gates at the bottom
proc ota1_mirror {} {
    global ota1
    set ym $ota1(ym)

    # t tail, d1 bias diode, s1 s2 output sources, n ncas, r vbref, d dummy
    set pattern {d t d1 t s1 n s2 t r t d}
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {7.1 + 8.58 * $k}]
        set ota1(mx$k) $x
        common_place gwasd2_ota1_mirror $x $ym
        foreach side {-1 1} {common_vwire m1 [expr {$x + 4.29 * $side}] $ym [expr {$ym + 8.6}] 0.23}
        switch [lindex $pattern $k] {
            d {common_vwire m1 $x $ym [expr {$ym + 8.6}] 0.23}
            t {ota1_tap $x [expr {$ym + 6}]}
            d1 {
                ota1_tap $x [expr {$ym - 7}]
                common_vwire m2 $x [expr {$ym - 7}] [expr {$ym - 8.32}] 0.36
                ota1_tap $x [expr {$ym - 8.32}]
            }
            default {common_via $x [expr {$ym - 6}] 1 3}
        }
    }
    ota1_bar [expr {$ota1(mx1) - 4.125}] [expr {$ota1(mx9) + 4.125}] [expr {$ym - 8.32}]

    # dummy gates to vdd
    foreach k {0 10} side {-1 1} {
        set x $ota1(mx$k)
        common_rect m1 [expr {$x - 4.265 + 0.14 * $side}] [expr {$ym - 8.44}] [expr {$x + 4.265 + 0.14 * $side}] [expr {$ym - 8.2}]
        common_vwire m1 [expr {$x + 4.29 * $side}] [expr {$ym - 8.47}] $ym 0.23
    }

    # tail bus, down to the pair at two points
    common_hwire m2 $ota1(mx1) $ota1(mx9) [expr {$ym + 6}] 0.5
    foreach k {3 7} {common_via $ota1(mx$k) [expr {$ym + 6}] 2 3}
}

# pmos cascodes and their bias diode, gates at the bottom
proc ota1_pcascodes {} {
    global ota1
    set y $ota1(ycp)
    set x1 [expr {$ota1(mx4) + 1.145}]
    set x2 [expr {$ota1(mx6) - 1.145}]
    set xb $ota1(mx5)
    common_place gwasd2_ota1_pcas $x1 $y
    common_place gwasd2_ota1_pcas $x2 $y
    common_place gwasd2_ota1_pbias $xb [expr {$y - 2}]
    set ybar [expr {$y - 4.32}]
    ota1_bar [expr {$x1 - 0.98}] [expr {$x2 + 0.98}] $ybar

    # dummies at the ends, onto the vdd ring below
    foreach x [list [expr {$x1 - 2.9}] [expr {$x2 + 2.9}]] {
        ota1_dummy gwasd2_ota1_pcas $x $y $ota1(vr1) [expr {$y - 3.5}] 1.26
    }

    # bias diode, source up to a vdd strip of the mirror
    set xd [expr {$xb - 2.145}]
    set xs [expr {$xb + 2.145}]
    common_via $xd [expr {$y - 2}] 1 3
    common_via $xd $ybar 1 3
    ota1_tap $xs [expr {$y - 2}]
    set yj [expr {$ota1(ym) - 7.5}]
    common_vwire m2 $xs [expr {$y - 2}] $yj 0.36
    common_hwire m2 $xs [expr {$ota1(mx5) + 4.29}] $yj 0.36
    ota1_tap [expr {$ota1(mx5) + 4.29}] $yj

    # sources from the mirror, drains out on metal3
    foreach x [list $ota1(mx4) $ota1(mx6)] {common_via $x $y 1 3}
    foreach x [list [expr {$ota1(mx4) + 2.29}] [expr {$ota1(mx6) - 2.29}]] {common_via $x $y 1 3}
}

# input pair, (ABBA) x 6 with a dummy unit at each end, own well on the tail
proc ota1_pair {} {
    global ota1
    set yp $ota1(yp)
    set pattern {d a b b a a b b a a b b a a b b a a b b a a b b a d}
    for {set j 0} {$j < 26} {incr j} {
        set x [expr {17.75 + 2.58 * $j}]
        set ota1(px$j) $x
        set kind [lindex $pattern $j]
        common_place [expr {$kind eq "b" ? "gwasd2_ota1_pair_b" : "gwasd2_ota1_pair_a"}] $x $yp
        ota1_tap [expr {$x - 1.29}] $yp
        ota1_tap [expr {$x + 1.29}] $yp
        switch $kind {
            a {ota1_tap $x [expr {$yp + 2.5}]}
            b {ota1_tap $x [expr {$yp - 2.5}]}
            d {ota1_tap $x $yp}
        }
    }
    set ytop [expr {$yp + 5.32}]
    set ybot [expr {$yp - 5.32}]
    foreach y [list $ytop $ybot] {ota1_bar [expr {$ota1(px1) - 1.125}] [expr {$ota1(px24) + 1.125}] $y}

    # dummy gates to the tail
    foreach j {0 25} side {-1 1} {
        set x $ota1(px$j)
        common_rect m1 [expr {$x - 1.265 + 0.14 * $side}] [expr {$ytop - 0.12}] [expr {$x + 1.265 + 0.14 * $side}] [expr {$ytop + 0.12}]
        common_vwire m1 [expr {$x + 1.29 * $side}] $yp $ytop 0.23
    }

    # buses
    common_hwire m2 $ota1(px1) $ota1(px24) [expr {$yp + 2.5}] 0.5
    common_hwire m2 $ota1(px2) $ota1(px23) [expr {$yp - 2.5}] 0.5
    common_hwire m2 $ota1(pl) $ota1(pr) $yp 0.5
    foreach x [list [expr {$ota1(pl) + 0.17}] [expr {$ota1(pr) - 0.17}]] {ota1_tap $x $yp}
    foreach k {3 7} {common_via $ota1(mx$k) $yp 2 3}
    foreach x [list $ota1(xfn) $ota1(xfp)] y [list [expr {$yp + 2.5}] [expr {$yp - 2.5}]] {
        common_via $x $y 2 3
    }

    # gates out to the west edge, both bars full length so the inputs load alike
    foreach y [list $ytop $ybot] {
        ota1_tap [expr {$ota1(px1) - 0.8}] $y
        common_hwire m2 0 [expr {$ota1(px1) - 0.8}] $y 0.36
    }
    common_label inp m2 0 [expr {$ytop - 0.18}] 0.36 [expr {$ytop + 0.18}]
    common_label inn m2 0 [expr {$ybot - 0.18}] 0.36 [expr {$ybot + 0.18}]
}

# folding sources with replica and pcas sink, and the nmos cascodes
proc ota1_nmos {} {
    global ota1
    set yf $ota1(yf)
    set yc $ota1(yc)

    # a xn1, b xn2, r replica xnr, p pcas sink xnp, d dummy
    set pattern {d p a b b a a b r d}
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {19.13 + 6.86 * $i}]
        set ota1(fx$i) $x
        common_place gwasd2_ota1_fold $x $yf
        set side [expr {$i < 5 ? 1 : -1}]
        set drain [expr {$x + 3.145 * $side}]
        set source [expr {$x - 3.145 * $side}]
        set ota1(fd$i) $drain
        common_vwire m1 $source $ota1(vssy) $yf 0.23
        switch [lindex $pattern $i] {
            a {ota1_tap $drain [expr {$yf + 0.55}]}
            b {ota1_tap $drain [expr {$yf - 0.55}]}
            d {common_vwire m1 $drain $ota1(vssy) $yf 0.23}
        }
    }
    set ypad [expr {$yf + 1.335 + 0.275}]
    ota1_bar [expr {$ota1(fx2) - 2.98}] [expr {$ota1(fx7) + 2.98}] $ypad
    common_hwire m2 $ota1(fd2) $ota1(fd6) [expr {$yf + 0.55}] 0.36
    common_hwire m2 $ota1(fd3) $ota1(fd7) [expr {$yf - 0.55}] 0.36
    foreach x [list $ota1(xfn) $ota1(xfp)] y [list [expr {$yf + 0.55}] [expr {$yf - 0.55}]] {
        common_via $x $y 2 3
    }

    # dummy gates to vss
    foreach i {0 9} {
        set x $ota1(fx$i)
        common_rect m1 [expr {$x - 3.26}] [expr {$ypad - 0.12}] [expr {$x + 3.26}] [expr {$ypad + 0.12}]
        common_vwire m1 [expr {$x - 3.145}] $yf $ypad 0.23
        common_vwire m1 [expr {$x + 3.145}] $yf $ypad 0.23
    }

    # cascodes
    set xc1 [expr {$ota1(xfn) + 0.645}]
    set xc2 [expr {$ota1(xfp) - 0.645}]
    set xcr [expr {$ota1(fd8) + 0.645}]
    set xb 81.5
    foreach x [list $xc1 $xc2 $xcr] {common_place gwasd2_ota1_ncas $x $yc}
    common_place gwasd2_ota1_nbias $xb [expr {$yc + 1.675}]
    set ybar [expr {$yc + 2.275}]
    ota1_bar [expr {$xc1 - 2.38}] [expr {$xb + 1.98}] $ybar

    # dummies beside each cascode group, shorted onto the bias bar
    foreach x [list [expr {$xc1 - 1.9}] [expr {$xc2 + 1.9}] [expr {$xcr - 1.9}] [expr {$xcr + 1.9}]] {
        ota1_dummy gwasd2_ota1_ncas $x $yc [expr {$yc + 1.7}] $ybar 0.76
    }
    foreach x [list $ota1(xfn) $ota1(xfp)] {common_via $x $yc 1 3}
    foreach x [list $ota1(xon) $ota1(xop)] {common_via $x $yc 1 3}
    common_via $ota1(xncas) $ybar 1 3

    # replica source to the replica drain, drain to vbref
    ota1_tap $ota1(fd8) $yf
    ota1_tap $ota1(fd8) $yc
    common_vwire m2 $ota1(fd8) $yf $yc 0.36
    ota1_tap [expr {$xcr + 0.645}] $yc
    common_hwire m2 [expr {$xcr + 0.645}] $ota1(xvbref) $yc 0.36
    common_via $ota1(xvbref) $yc 2 3

    # bias diode, source onto the dummy gate
    set ybias [expr {$yc + 1.675}]
    common_vwire m1 [expr {$xb - 2.145}] $ybias $ybar 0.23
    common_vwire m1 [expr {$xb + 2.145}] $ypad $ybias 0.23

    # gates of the replica and the sink from vbref, drain of the sink up as pcas
    common_via $ota1(xvbref) $ypad 1 3
    set xpg $ota1(fx1)
    common_via $xpg $ypad 1 3
    common_vwire m3 $xpg $ypad [expr {$ota1(yvbref) + 0.6}] 0.3
    common_via $xpg [expr {$ota1(yvbref) + 0.6}] 2 3
    common_via $ota1(fd1) $yf 1 3
}

# vertical metal3 runs and channel jogs
proc ota1_wires {} {
    global ota1
    set ym $ota1(ym)
    foreach k {3 7} {common_vwire m3 $ota1(mx$k) [expr {$ym + 6}] $ota1(yp) 0.3}
    common_vwire m3 $ota1(mx4) [expr {$ym - 6}] $ota1(ycp) 0.3
    common_vwire m3 $ota1(mx6) [expr {$ym - 6}] $ota1(ycp) 0.3
    common_vwire m3 $ota1(xncas) [expr {$ym - 6}] [expr {$ota1(yc) + 2.275}] 0.3
    common_vwire m3 $ota1(xvbref) [expr {$ym - 6}] [expr {$ota1(yf) + 1.61}] 0.3
    common_vwire m3 $ota1(xon) $ota1(ycp) $ota1(yc) 0.3
    common_vwire m3 $ota1(xop) $ota1(ycp) $ota1(yc) 0.3
    common_vwire m3 $ota1(xfn) [expr {$ota1(yp) + 2.5}] [expr {$ota1(yf) + 0.55}] 0.3
    common_vwire m3 $ota1(xfp) [expr {$ota1(yp) - 2.5}] [expr {$ota1(yf) - 0.55}] 0.3

    # pcas up through the channel above the pair
    set yj $ota1(ypcas)
    common_vwire m3 $ota1(fd1) $ota1(yf) $yj 0.3
    common_via $ota1(fd1) $yj 2 3
    common_hwire m2 $ota1(fd1) $ota1(xpcas) $yj 0.38
    common_via $ota1(xpcas) $yj 2 3
    common_vwire m3 $ota1(xpcas) $yj [expr {$ota1(ycp) - 2}] 0.3

    # outputs along the lower channel, equal in length
    set oend [expr {$ota1(bx) + 10.67}]
    foreach net {outn outp} x [list $ota1(xon) $ota1(xop)] {
        set y $ota1(y$net)
        common_via $x $y 2 3
        common_hwire m2 0 $oend $y 0.36
        common_label $net m2 0 [expr {$y - 0.18}] 0.36 [expr {$y + 0.18}]
    }

    # vss shields either side of the outputs, the upper one over a copy of the ring side below
    set send [expr {$ota1(xjog) - 0.6}]
    foreach y [list $ota1(yshield1) $ota1(yshield2)] {common_hwire m2 1.0 $send $y 0.36}
    common_hwire m1 15.0 $ota1(nr) $ota1(yshield2) 0.34
    foreach x {20 50 80} {foreach y [list $ota1(yshield1) $ota1(yshield2)] {ota1_tap $x $y}}
    foreach x [list 14.0 [expr {$send - 0.4}]] y1 [list $ota1(yshield1) [expr {$ota1(yb) + 0.17}]] {
        common_vwire m1 $x $y1 $ota1(yshield2) 0.23
        foreach y [list $ota1(yshield1) $ota1(yshield2)] {ota1_tap $x $y}
    }

    # vbref and cmfb one track up past the shield, back down before the switches
    foreach net {vbref cmfb} x [list $ota1(xvbref) $ota1(xcmfb)] west [list $ota1(fx1) $ota1(xcmfb)] \
        xj [list $ota1(xjog) [expr {$ota1(xjog) + 1.0}]] {
        set y $ota1(y$net)
        set lift [expr {$y + 0.6}]
        common_via $x $lift 2 3
        common_hwire m2 $west $xj $lift 0.36
        common_via $xj $lift 2 3
        common_vwire m3 $xj $y $lift 0.5
        common_via $xj $y 2 3
        common_hwire m2 $xj [expr {$ota1(bx) + 12.8}] $y 0.36
    }
    common_via $ota1(xcmfb) [expr {$ota1(yf) + 1.61}] 1 3
    common_vwire m3 $ota1(xcmfb) [expr {$ota1(yf) + 1.61}] [expr {$ota1(ycmfb) + 0.6}] 0.3

    # bias input to the north edge
    common_via 12 [expr {$ym - 8.32}] 1 3
    common_vwire m3 12 [expr {$ym - 8.32}] $ota1(top) 0.3
    common_label ib m3 11.85 [expr {$ota1(top) - 0.3}] 12.15 $ota1(top)
}

# cmfb switch row beside the lower channel, capacitors above it
proc ota1_cmfb {} {
    global ota1
    set bx $ota1(bx)
    set yb $ota1(yb)
    # minimum gates on the vbref and cmfb side, so their charge leaves cmfb alone at the phase edges
    for {set i 0} {$i < 8} {incr i} {
        set cell [expr {$i % 2 ? "gwasd2_ota1_refresh" : "gwasd2_switch"}]
        common_place $cell [expr {$bx + 1.6 * $i}] $yb
    }
    set bend [expr {$bx + 12.8}]

    # a and b strips onto the buses
    set ends {
        0 rtp vcm 1 rbp vbref 2 rtn vcm 3 rbn vbref
        4 rtp outp 5 rbp cmfb 6 rtn outn 7 rbn cmfb
    }
    foreach {i a b} $ends {
        set x [expr {$bx + 1.6 * $i}]
        ota1_tap [expr {$x + 0.53}] $ota1(y$a)
        ota1_tap [expr {$x + 1.07}] $ota1(y$b)
    }
    foreach net {vcm rtp rbp rtn rbn} {common_hwire m2 [expr {$bx - 0.4}] [expr {$bx + 13.9}] $ota1(y$net) 0.36}

    # clocks
    set yon [expr {$yb + 0.76}]
    set yonb [expr {$yb + 7.1}]
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {$bx + 1.6 * $i + 0.8}]
        ota1_tap $x $yon
        ota1_tap $x $yonb
    }
    set xp1 [expr {$bx - 0.6}]
    set xp1b [expr {$bx - 1.4}]
    set xp2 [expr {$bend + 1.6}]
    set xp2b [expr {$bend + 2.4}]
    common_hwire m2 $xp1 [expr {$bx + 5.6}] $yon 0.36
    common_hwire m2 [expr {$bx + 7.2}] $xp2 $yon 0.36
    common_hwire m2 $xp1b [expr {$bx + 5.6}] $yonb 0.36
    common_hwire m2 [expr {$bx + 7.2}] $xp2b $yonb 0.36
    common_vwire m2 $xp1 $yon 0 0.36
    common_vwire m2 $xp2 $yon 0 0.36
    common_via $xp1b $yonb 2 3
    common_vwire m3 $xp1b $yonb 0 0.3
    common_vwire m2 $xp2b $yonb 0 0.36
    common_label p1 m2 [expr {$xp1 - 0.18}] 0 [expr {$xp1 + 0.18}] 0.36
    common_label p2 m2 [expr {$xp2 - 0.18}] 0 [expr {$xp2 + 0.18}] 0.36
    common_label p1b m3 [expr {$xp1b - 0.15}] 0 [expr {$xp1b + 0.15}] 0.36
    common_label p2b m2 [expr {$xp2b - 0.18}] 0 [expr {$xp2b + 0.18}] 0.36

    # vcm and cmfb to the south edge
    foreach net {vcm cmfb} x [list [expr {$bx + 4.0}] [expr {$bx + 10.4}]] {
        common_via $x $ota1(y$net) 2 3
        common_vwire m3 $x $ota1(y$net) 0 0.3
        common_label $net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.36
    }

    # supplies of the switch row
    common_rect m1 $ota1(nr) $yb $bx [expr {$yb + 0.34}]
    common_rect m1 $bend $yb $xp2 [expr {$yb + 0.34}]
    set xv [expr {$bx - 2.2}]
    common_rect m1 $xv [expr {$yb + 7.48}] $bx [expr {$yb + 7.82}]
    common_vwire m1 [expr {$xv + 0.2}] [expr {$yb + 7.48}] [expr {$ota1(vr1) + 0.34}] 0.4
    common_hwire m1 $ota1(vrx) [expr {$xv + 0.4}] [expr {$ota1(vr1) + 0.17}] 0.34

    # capacitors in one column, top plates fed from the west, bottom plates from the east
    set xcap [expr {$bx + 7.0}]
    set caps {
        gwasd2_ota1_csense 21.3 outp cmfb 4.07 4.445
        gwasd2_ota1_csense 30.27 outn cmfb 4.07 4.445
        gwasd2_ota1_crefresh 38.205 rtp rbp 3.035 3.41
        gwasd2_ota1_crefresh 45.105 rtn rbn 3.035 3.41
    }
    foreach {cell y top bottom west east} $caps {
        common_place $cell $xcap $y
        lappend plates($top) $y [expr {$xcap - $west}]
        lappend plates($bottom) $y [expr {$xcap + $east - 0.2}]
    }
    set feeds {outp -4.62 outn -5.42 rtp -6.22 rtn -7.02 cmfb 4.995 rbp 5.795 rbn 6.595}
    foreach {net offset} $feeds {
        set x [expr {$xcap + $offset}]
        set ybus $ota1(y$net)
        set ytop($net) $ybus
        common_via $x $ybus 2 4
        foreach {y xend} $plates($net) {
            common_hwire m4 $x $xend $y 1.0
            set ytop($net) [expr {max($ytop($net), $y + 0.5)}]
        }
        common_vwire m4 $x $ybus $ytop($net) 0.3
    }

    # outp feed stub up to just short of the outn strap, to match the feed lengths
    common_vwire m4 [expr {$xcap + [dict get $feeds outp]}] $ytop(outp) [expr {$ytop(outn) - 1.3}] 0.3
}

proc ota1_draw {} {
    global ota1
    load gwasd2_ota1 -silent
    ota1_cells

    array set ota1 {
        vssy 0.17 yf 2.2 yc 6.35
        yshield1 9.2 youtn 9.8 youtp 10.4 yshield2 11.0 yvbref 11.0 ycmfb 11.6 yvcm 12.2 yrtp 12.8 yrbp 13.4 yrtn 14.0 yrbn 14.6
        yp 19.6 ypcas 26.6 ycp 32.6 ym 45.6 top 54.34
        pl 15.57 pr 84.43 nr 85.04 bx 101.0 yb 8.5
    }
    set ota1(xfn) 42.42
    set ota1(xfp) 57.58
    set ota1(xon) [expr {7.1 + 8.58 * 4 + 2.29}]
    set ota1(xop) [expr {7.1 + 8.58 * 6 - 2.29}]
    set ota1(xncas) [expr {7.1 + 8.58 * 5}]
    set ota1(xvbref) [expr {7.1 + 8.58 * 8}]
    set ota1(xpcas) [expr {7.1 + 8.58 * 5 - 2.145}]
    set ota1(xcmfb) 69.5
    set ota1(xjog) 96.0
    set ota1(vr1) 27.42
    set ota1(vrx) 98.1

    # rings and wells
    common_ring p 15.0 0 85.04 9.44
    common_ring n 15.57 13.41 84.43 25.79
    common_rect nwell 15.39 13.23 84.61 25.97
    common_ring n 1.9 27.42 98.1 54.34
    common_rect nwell 1.72 27.24 98.28 54.52

    ota1_mirror
    ota1_pcascodes
    ota1_pair
    ota1_nmos
    ota1_wires
    ota1_cmfb

    common_label vdd m1 1.9 54.0 98.1 54.34
    common_label vss m1 15.0 0 85.04 0.34
}

set int1_pitch 14.1
array set int1_slots {cin -4.4 csn -1.2 csp -1.2 cip 2.0}
set int1_lines {botp outp outn botn}
set int1_buses {topp topn sumn sump}
set int1_control {vss vdd vcm vrefp vrefn p1 p1b p2 p2b p1d p1db dp dpb dn dnb rst rstb cid cidb cix cixb cod codb cox coxb}

# top and bottom plate of each group
array set int1_plates {
    csp {topp botp}
    csn {topn botn}
    cip {sumn outp}
    cin {sump outn}
}

# active rows from the bottom, point-symmetric about the centre unit
set int1_pattern {
    {cip cip cin csp cip cin cin}
    {cin cip csn csp csn cip cin}
    {cin cip csn csp csn cip cin}
    {cin cin cip csp cin cip cip}
}

proc int1_fmt {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc int1_rect {layer x1 y1 x2 y2} {
    common_rect $layer [int1_fmt [expr {min($x1, $x2)}]] [int1_fmt [expr {min($y1, $y2)}]] \
        [int1_fmt [expr {max($x1, $x2)}]] [int1_fmt [expr {max($y1, $y2)}]]
}

# via stack from layer number bottom to top, centred on x y
proc int1_stack {x y bottom top} {
    set sizes {0 0.26 0.28 0.32 1.18}
    for {set level $bottom} {$level < $top} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        box values [int1_fmt [expr {$x - $half}]]um [int1_fmt [expr {$y - $half}]]um \
            [int1_fmt [expr {$x + $half}]]um [int1_fmt [expr {$y + $half}]]um
        sky130::via${level}_draw
        if {$level > $bottom} {
            int1_rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc int1_capunit {} {
    if {[lsearch [cellname list allcells] gwasd2_integrator1_cap] >= 0} return
    select clear
    set parent [cellname list self]
    load gwasd2_integrator1_cap -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11.03 l 11.03}]
    load $parent -silent
}

proc int1_array {} {
    global int1_pitch int1_slots int1_lines int1_buses int1_plates int1_pattern
    global int1_rowy int1_bus
    int1_capunit

    # row origins, with a line channel on the outer side of each active row
    set gaps {5.48 5.48 1.6 5.48 5.48}
    set int1_rowy {}
    set y 0
    foreach gap [concat $gaps 0] {
        lappend int1_rowy $y
        set y [expr {$y + 11.03 + $gap}]
    }
    for {set i 0} {$i < 9} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            common_place gwasd2_integrator1_cap [int1_fmt [expr {$i * $int1_pitch}]] \
                [int1_fmt [lindex $int1_rowy $j]]
        }
    }

    # tabs to the top-plate tracks, stubs to the bottom-plate lines
    for {set a 0} {$a < 4} {incr a} {
        set s [expr {($a < 2) ? -1 : 1}]
        set y [lindex $int1_rowy [expr {$a + 1}]]
        set edge [expr {$y + $s * 5.515}]
        set channel [expr {($s < 0) ? $a : $a + 1}]
        for {set c 0} {$c < 7} {incr c} {
            set x [expr {($c + 1) * $int1_pitch}]
            lassign $int1_plates([lindex $int1_pattern $a $c]) top bottom
            set slot [lindex $int1_pattern $a $c]
            set tx [expr {$x + $int1_slots($slot)}]
            # mim contacts take no via4, so the top plate is tapped beside the capacitor
            int1_rect m4 [expr {$tx - 0.59}] [expr {$edge - $s * 0.195}] \
                [expr {$tx + 0.59}] [expr {$edge + $s * 1.48}]
            int1_stack $tx [expr {$edge + $s * 0.89}] 4 5
            set key $c,$slot
            set yfar [expr {$edge + $s * 0.89 + 0.71}]
            if {![info exists tracks($key)] || $yfar > [lindex $tracks($key) 1]} {
                set tracks($key) [list $top $yfar $tx]
            }

            set k [lsearch $int1_lines $bottom]
            set yv [expr {$edge + $s * (1.54 + 0.8 * $k)}]
            int1_rect m4 [expr {$x + 5.945}] [expr {$edge - $s * 0.14}] \
                [expr {$x + 6.425}] [expr {$yv + $s * 0.24}]
            int1_stack [expr {$x + 6.185}] $yv 3 4
            lappend lines($channel,$k) [expr {$x + 6.185}]
            set liney($channel,$k) $yv
        }
    }

    # bottom-plate lines, out to the side buses
    set right [expr {8 * $int1_pitch}]
    foreach key [array names lines] {
        lassign [split $key ,] channel k
        set net [lindex $int1_lines $k]
        set yv $liney($key)
        set xs [lsort -real $lines($key)]
        if {$k < 2} {
            set xbus [expr {-8.445 - 2.0 * $k}]
            set xend [expr {[lindex $xs end] + 0.3}]
        } else {
            set xbus [expr {$right + 8.445 + 2.0 * (3 - $k)}]
            set xend [expr {[lindex $xs 0] - 0.3}]
        }
        set xout [expr {$xbus + (($k < 2) ? -0.5 : 0.5)}]
        int1_rect m3 $xout [expr {$yv - 0.2}] $xend [expr {$yv + 0.2}]
        int1_stack $xbus $yv 3 4
        set busy($net) [expr {[info exists busy($net)] ? max($busy($net), $yv) : $yv}]
        set int1_bus($net) $xbus
    }
    foreach net [array names busy] {
        set int1_bus($net,top) [expr {$busy($net) + 0.5}]
    }

    # top-plate tracks down to the buses below the array
    for {set k 0} {$k < 4} {incr k} {
        set net [lindex $int1_buses $k]
        set ytop [expr {-6.915 - 2.4 * $k}]
        set int1_bus($net) [expr {$ytop - 0.8}]
        set xs {}
        foreach key [array names tracks] {
            lassign $tracks($key) top yfar tx
            if {$top ne $net} continue
            lappend xs $tx
            int1_rect m5 [expr {$tx - 0.8}] [expr {$ytop - 1.51}] [expr {$tx + 0.8}] $yfar
            int1_stack $tx [expr {$ytop - 0.8}] 4 5
        }
        set xs [lsort -real $xs]
        if {$net in {topp sumn}} {
            set x1 -5.6
            set x2 [expr {[lindex $xs end] + 0.8}]
        } else {
            set x1 [expr {[lindex $xs 0] - 0.8}]
            set x2 [expr {$right + 5.6}]
        }
        int1_rect m4 $x1 $ytop $x2 [expr {$ytop - 1.6}]
    }

    # dummy ring, plates shorted and joined on metal4
    for {set i 0} {$i < 9} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            if {$i > 0 && $i < 8 && $j > 0 && $j < 5} continue
            set x [expr {$i * $int1_pitch}]
            set y [lindex $int1_rowy $j]
            int1_rect m4 [expr {$x + 4.4}] [expr {$y - 5.32}] [expr {$x + 6.1}] [expr {$y + 5.32}]
            if {$i < 8 && ($j == 0 || $j == 5)} {
                int1_rect m4 [expr {$x + 6.2}] [expr {$y - 2}] \
                    [expr {$x + $int1_pitch - 5.8}] [expr {$y + 2}]
            }
            if {$j < 5 && ($i == 0 || $i == 8)} {
                int1_rect m4 [expr {$x - 2.5}] [expr {$y + 5.0}] \
                    [expr {$x + 0.5}] [expr {[lindex $int1_rowy [expr {$j + 1}]] - 5.0}]
            }
        }
    }
}

# reset inverter in the switch's frame, gates joined on poly
proc int1_inverter {} {
    if {[lsearch [cellname list allcells] gwasd2_integrator1_inv] >= 0} return
    select clear
    set parent [cellname list self]
    common_device gwasd2_integrator1_invn sky130_fd_pr__nfet_01v8 \
        {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
    common_device gwasd2_integrator1_invp sky130_fd_pr__pfet_01v8 \
        {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0}
    load gwasd2_integrator1_inv -silent
    common_place gwasd2_integrator1_invn 0.8 1.31
    common_place gwasd2_integrator1_invp 0.8 6.33
    common_rect poly 0.725 1.5 0.875 6.0

    # wells and taps
    common_rect nwell 0 2.44 1.6 8.0
    common_rect psd 0 0 1.6 0.34
    common_rect psc 0.3 0.085 1.3 0.255
    common_rect nsd 0.18 7.48 1.42 7.82
    common_rect nsc 0.3 7.565 1.3 7.735
    foreach {y1 y2} {0 0.34 7.48 7.82} {
        common_rect li 0 $y1 1.6 $y2
        common_rect mcon 0.3 [expr {$y1 + 0.085}] 1.3 [expr {$y2 - 0.085}]
        common_rect m1 0 $y1 1.6 $y2
    }

    # sources to the rails, drains joined
    common_rect m1 0.1 1.1 0.695 1.52
    common_rect m1 0.1 0 0.35 1.52
    common_rect m1 0.1 5.91 0.695 6.75
    common_rect m1 0.1 5.91 0.35 7.82
    common_rect m1 0.905 1.1 1.235 6.75
    common_rect m1 0.55 0.58 1.05 0.94

    common_label vss m1 0 0 1.6 0.34
    common_label vdd m1 0 7.48 1.6 7.82
    common_label on m1 0.8 0.76 0.8 0.76
    common_label b m1 0.905 4.0 1.235 4.0
    load $parent -silent
}

# centre of a label in a child cell
proc int1_pin {cell name} {
    global int1_pins
    if {![info exists int1_pins($cell,$name)]} {
        select clear
        set parent [cellname list self]
        load $cell -silent
        select top cell
        edit
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        select area
        set index [lsearch -exact [setlabel text] $name]
        set layer [string map {metal m} [lindex [setlabel layer] $index]]
        load $parent -silent
        select top cell
        edit
        select clear
        set int1_pins($cell,$name) [list \
            [expr {round([magic::i2u [expr {($x1 + $x2) / 2.0}]] * 100) / 100.0}] \
            [expr {round([magic::i2u [expr {($y1 + $y2) / 2.0}]] * 100) / 100.0}] $layer]
    }
    return $int1_pins($cell,$name)
}

# a row of switches, cells given as {cell x a b on onb}, with exits as {net x}
proc int1_row {y0 cells tracks exits onlines offlines} {
    array set exit $exits
    foreach spec $cells {
        lassign $spec cell x
        common_place $cell $x $y0
    }

    # terminals on metal2 tracks
    set t 0
    foreach net $tracks {
        set y [expr {$y0 + 1.4 + 0.56 * $t}]
        set xs $exit($net)
        foreach spec $cells {
            lassign $spec cell x a b
            foreach pin {a b} {
                if {[set $pin] ne $net} continue
                set px [expr {$x + [lindex [int1_pin $cell $pin] 0]}]
                int1_stack $px $y 1 2
                lappend xs $px
            }
        }
        set xs [lsort -real $xs]
        int1_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.18}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.18}]
        incr t
    }

    # gates to metal3 lines below and above the row
    foreach side {on onb} lines [list $onlines $offlines] sign {-1 1} {
        set base [expr {($sign < 0) ? $y0 - 1.0 : $y0 + 9.0}]
        foreach spec $cells {
            lassign $spec cell x a b on onb
            set net [set $side]
            if {$net eq ""} continue
            lassign [int1_pin $cell $side] px py
            set px [expr {$x + $px}]
            set py [expr {$y0 + $py}]
            set yl [expr {$base + $sign * 0.8 * [lsearch $lines $net]}]
            int1_stack $px $py 1 2
            int1_rect m2 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $yl
            int1_stack $px $yl 2 3
            lappend reach($net,$side) $px
        }
        foreach net $lines {
            set yl [expr {$base + $sign * 0.8 * [lsearch $lines $net]}]
            set xs [lsort -real [concat $exit($net) $reach($net,$side)]]
            int1_rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$yl - 0.2}] \
                [expr {[lindex $xs end] + 0.3}] [expr {$yl + 0.2}]
        }
    }
}

# chopper quad in one row about the axis, the right half the mirror image of the left with p and n exchanged
# cells listed from the axis outward as {shared other on onb}
proc int1_chopper {y0 axis cells mirror onlines offlines} {
    global int1_chop
    set ya [expr {$y0 + 1.4}]
    set yb [expr {$y0 + 2.52}]
    set ys [expr {$y0 + 5.6}]
    lassign [int1_pin gwasd2_switch a] pa
    lassign [int1_pin gwasd2_switch b] pb
    lassign [int1_pin gwasd2_switch on] pon yon
    lassign [int1_pin gwasd2_switch onb] - yonb
    set width [expr {2 * [lindex [int1_pin gwasd2_switch vdd] 0]}]

    foreach sign {-1 1} {
        set k 0
        foreach spec $cells {
            if {$sign > 0} {
                set spec [lmap net $spec {expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}}]
            }
            lassign $spec shared other on onb
            set outer [expr {$axis + $sign * ($width / 2.0 + $width * ($k + 1))}]
            common_place gwasd2_switch $outer $y0 [expr {$sign < 0 ? 0 : "h"}]
            set xa [expr {$outer - $sign * $pa}]
            set xb [expr {$outer - $sign * $pb}]
            set xg [expr {$outer - $sign * $pon}]
            set t [lsearch $onlines $on]
            set yt [expr {$t == 0 ? $ya : $yb}]
            int1_stack $xa $ys 1 2
            int1_stack $xb $yt 1 2
            lappend spans($sign,s) $xa
            lappend spans($sign,$t) $xb
            set int1_chop($shared) $ys
            set int1_chop($other,$sign) $yt

            # gates to metal3 lines below and above, a shield track between the two lines
            foreach py [list $yon $yonb] yl [list [expr {$y0 - 1.0 - 1.6 * $t}] \
                [expr {$y0 + 9.0 + 1.6 * [lsearch $offlines $onb]}]] {
                set py [expr {$y0 + $py}]
                int1_stack $xg $py 1 2
                int1_rect m2 [expr {$xg - 0.15}] $py [expr {$xg + 0.15}] $yl
                int1_stack $xg $yl 2 3
            }
            incr k
        }
    }
    set int1_chop(middle) [expr {$width / 2.0 + $width * $k / 2.0}]
    set int1_chop(end) [expr {$width / 2.0 + $width * $k}]

    # shared tracks, each on its own half
    foreach sign {-1 1} {
        set xs [lsort -real $spans($sign,s)]
        int1_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ys - 0.18}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$ys + 0.18}]
    }

    # other tracks, crossed in the gap at the axis, one net on metal3 and one on metal2
    set xs [lsort -real $spans(-1,0)]
    int1_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ya - 0.18}] [expr {$axis - 0.6}] [expr {$ya + 0.18}]
    set xs [lsort -real $spans(1,1)]
    int1_rect m2 [expr {$axis + 0.6}] [expr {$yb - 0.18}] [expr {[lindex $xs end] + 0.2}] [expr {$yb + 0.18}]
    int1_stack [expr {$axis - 0.6}] $ya 2 3
    int1_stack [expr {$axis + 0.6}] $yb 2 3
    int1_rect m3 [expr {$axis - 0.85}] [expr {$ya - 0.25}] [expr {$axis - 0.35}] [expr {$yb + 0.25}]
    int1_rect m3 [expr {$axis - 0.85}] [expr {$yb - 0.25}] [expr {$axis + 0.85}] [expr {$yb + 0.25}]
    set xs [lsort -real $spans(-1,1)]
    int1_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$yb - 0.18}] [expr {$axis + 0.18}] [expr {$yb + 0.18}]
    int1_rect m2 [expr {$axis - 0.18}] [expr {$ya - 0.18}] [expr {$axis + 0.18}] [expr {$yb + 0.18}]
    set xs [lsort -real $spans(1,0)]
    int1_rect m2 [expr {$axis - 0.18}] [expr {$ya - 0.18}] [expr {[lindex $xs end] + 0.2}] [expr {$ya + 0.18}]

    # rails and well across the gap
    set half [expr {$width / 2.0}]
    int1_rect m1 [expr {$axis - $half}] $y0 [expr {$axis + $half}] [expr {$y0 + 0.34}]
    int1_rect m1 [expr {$axis - $half}] [expr {$y0 + 7.48}] [expr {$axis + $half}] [expr {$y0 + 7.82}]
    int1_rect nwell [expr {$axis - $half}] [expr {$y0 + 2.44}] [expr {$axis + $half}] [expr {$y0 + 8.0}]
}

proc int1_draw {} {
    global int1_pitch int1_rowy int1_bus int1_control int1_chop
    load gwasd2_integrator1 -silent
    common_draw_switch
    int1_inverter
    int1_array

    set right [expr {8 * $int1_pitch}]
    set ytop [expr {[lindex $int1_rowy 5] + 7.715}]
    set count [llength $int1_control]
    set y0 -19.0
    set width [expr {2 * [lindex [int1_pin gwasd2_switch vdd] 0]}]

    # control and reference lines over the top, down both sides
    # a vss shield runs between two switching lines, because at 0.4 um apart a pair coupled by up
    # to 56 fF, and that moved OTA1's output common mode by as much as 23 mV under mismatch
    set switching {p1 p1b p2 p2b p1d p1db dp dpb dn dnb rst rstb cid cidb cix cixb cod codb cox coxb}
    set slot 0
    set previous ""
    set shields {}
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $int1_control $k]
        if {$net in $switching && $previous in $switching} {
            lappend shields [list $slot $previous $net]
            incr slot
        }
        set xl($net) [expr {-27.0 - 0.8 * $slot}]
        set xr($net) [expr {$right + 27.0 + 0.8 * $slot}]
        set yk [expr {$ytop + 0.8 * $slot}]
        set yline($net) $yk
        int1_rect m3 [expr {$xl($net) - 0.2}] [expr {$yk - 0.2}] \
            [expr {$xr($net) + 0.2}] [expr {$yk + 0.2}]
        int1_stack $xl($net) $yk 3 4
        int1_stack $xr($net) $yk 3 4
        incr slot
        set previous $net
    }
    set tracks $slot
    set xl(vinp) [expr {-27.0 - 0.8 * $tracks - 1.0}]
    set xr(vinn) [expr {$right + 27.0 + 0.8 * $tracks + 1.0}]

    # shields, joined to the vss line by a strap over the top
    set xstrap [expr {$right / 2.0 + 6.0}]
    foreach shield $shields {
        set slot [lindex $shield 0]
        set xs1 [expr {-27.0 - 0.8 * $slot}]
        set xs2 [expr {$right + 27.0 + 0.8 * $slot}]
        set ys [expr {$ytop + 0.8 * $slot}]
        int1_rect m3 [expr {$xs1 - 0.2}] [expr {$ys - 0.2}] [expr {$xs2 + 0.2}] [expr {$ys + 0.2}]
        foreach x [list $xs1 $xs2 $xstrap] {int1_stack $x $ys 3 4}
    }
    int1_stack $xstrap $yline(vss) 3 4
    int1_rect m4 [expr {$xstrap - 0.25}] [expr {$yline(vss) - 0.25}] \
        [expr {$xstrap + 0.25}] [expr {$ytop + 0.8 * [lindex $shields end 0] + 0.25}]

    # switch rows at the lower corners, mirrored
    set onlines {p1d dp dn p1 p2 rst}
    set offlines {p1db dpb dnb p1b p2b rstb}
    set specs {
        {gwasd2_integrator1_inv {} rstb rst {}}
        {gwasd2_switch vinp botp p1d p1db}
        {gwasd2_switch botp vrefp dp dpb}
        {gwasd2_switch botp vrefn dn dnb}
        {gwasd2_switch topp vcm p1 p1b}
        {gwasd2_switch topp sumn p2 p2b}
        {gwasd2_switch sumn outp rst rstb}
    }
    set cells {}
    set n [llength $specs]
    for {set i 0} {$i < $n} {incr i} {
        lappend cells [linsert [lindex $specs $i] 1 [expr {-13.0 - ($n - $i) * $width}]]
    }
    set exits [list botp $int1_bus(botp) outp $int1_bus(outp) topp -5.0 sumn -3.8]
    foreach net [concat $onlines $offlines vinp vrefp vrefn vcm] {lappend exits $net $xl($net)}
    int1_row $y0 $cells {vinp vrefp vrefn vcm rstb botp topp sumn outp} $exits $onlines $offlines
    set edges [list [lindex $cells 0 1]]

    set specs {
        {gwasd2_switch vinn botn p1d p1db}
        {gwasd2_switch botn vrefn dp dpb}
        {gwasd2_switch botn vrefp dn dnb}
        {gwasd2_switch topn vcm p1 p1b}
        {gwasd2_switch topn sump p2 p2b}
        {gwasd2_switch sump outn rst rstb}
    }
    set cells {}
    set n [llength $specs]
    for {set i 0} {$i < $n} {incr i} {
        lappend cells [linsert [lindex $specs $i] 1 [expr {$right + 13.0 + ($n - 1 - $i) * $width}]]
    }
    set exits [list botn $int1_bus(botn) outn $int1_bus(outn) \
        topn [expr {$right + 5.0}] sump [expr {$right + 3.8}]]
    foreach net [concat $onlines $offlines vinn vrefp vrefn vcm] {lappend exits $net $xr($net)}
    int1_row $y0 $cells {vinn vrefn vrefp vcm botn topn sump outn} $exits $onlines $offlines
    lappend edges [expr {[lindex $cells 0 1] + $width}]

    # row terminals onto the side buses and lines
    foreach side {xl xr} nets [list {vinp vrefp vrefn vcm rstb botp topp sumn outp} \
        {vinn vrefn vrefp vcm botn topn sump outn}] {
        set t 0
        foreach net $nets {
            set y [expr {$y0 + 1.4 + 0.56 * $t}]
            incr t
            if {$net in {vinp vinn}} continue
            if {[info exists ${side}($net)]} {
                set x [set ${side}($net)]
                int1_stack $x $y 2 4
                set low($side,$net) $y
            } elseif {$net in {botp outp botn outn}} {
                set x $int1_bus($net)
                int1_stack $x $y 2 4
                int1_rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] $int1_bus($net,top)
            } else {
                set x [expr {($side eq "xl") ? (($net eq "topp") ? -5.0 : -3.8) \
                    : $right + (($net eq "topn") ? 5.0 : 3.8)}]
                int1_stack $x $y 2 3
                set dy [expr {($int1_bus($net) > $y) ? 0.25 : -0.25}]
                int1_rect m3 [expr {$x - 0.25}] [expr {$y - $dy}] [expr {$x + 0.25}] \
                    [expr {$int1_bus($net) + $dy}]
                int1_stack $x $int1_bus($net) 3 4
            }
        }
        foreach lines [list $onlines $offlines] base [list [expr {$y0 - 1.0}] [expr {$y0 + 9.0}]] \
            sign {-1 1} {
            foreach net $lines {
                set y [expr {$base + $sign * 0.8 * [lsearch $lines $net]}]
                int1_stack [set ${side}($net)] $y 3 4
                set low($side,$net) [expr {[info exists low($side,$net)] ? min($low($side,$net), $y) : $y}]
            }
        }
    }

    # rails to vdd and vss
    foreach side {xl xr} edge $edges {
        foreach net {vss vdd} yr {0.17 7.65} {
            set x [set ${side}($net)]
            set y [expr {$y0 + $yr}]
            int1_rect m1 $x [expr {$y - 0.17}] $edge [expr {$y + 0.17}]
            int1_stack $x $y 1 4
            set low($side,$net) $y
        }
    }

    # first ota below the array, pins of its west side facing up
    if {[lsearch [cellname list allcells] gwasd2_ota1] >= 0} {
        set axis [expr {$right / 2.0}]

        # input row just low enough for its upper lines to pass under the corner rows' lines
        set yin -36.2
        set yout [expr {$yin - 14.8}]
        set yo [expr {$yout - 5.0}]
        set xo [expr {$right / 2.0 - ([lindex [int1_pin gwasd2_ota1 inp] 1] \
            + [lindex [int1_pin gwasd2_ota1 inn] 1]) / 2.0}]
        common_place gwasd2_ota1 $xo $yo 90
        foreach pin {inp inn outp outn vcm cmfb p1 p1b p2 p2b ib vdd vss} {
            lassign [int1_pin gwasd2_ota1 $pin] px py layer
            set at($pin) [list [expr {$xo + $py}] [expr {$yo - $px}]]
            if {$pin in {inp inn outp outn} && $layer ne "m2"} {
                error "gwasd2_ota1 pin $pin is on $layer, the drops below expect m2"
            }
        }

        # choppers over the ota, the input row above the output row
        set cells {}
        foreach k {0 1 2 3} {lappend cells {sump ginp cid cidb} {sump ginn cix cixb}}
        int1_chopper $yin $axis $cells {sump sumn sumn sump ginp ginn ginn ginp} {cid cix} {cidb cixb}
        set cells {}
        foreach k {0 1 2 3} {lappend cells {outp ootp cod codb} {outp ootn cox coxb}}
        int1_chopper $yout $axis $cells {outp outn outn outp ootp ootn ootn ootp} {cod cox} {codb coxb}

        # summing nodes down from their buses to the middle of their half rows
        foreach net {sump sumn} sign {-1 1} {
            set x [expr {$axis + $sign * $int1_chop(middle)}]
            int1_stack $x $int1_bus($net) 2 4
            int1_rect m2 [expr {$x - 0.18}] [expr {$int1_bus($net) + 0.2}] [expr {$x + 0.18}] \
                [expr {$int1_chop($net) - 0.18}]
        }

        # ota inputs from the far track of each half, past the output row on metal4
        foreach pin {inn inp} net {ginn ginp} sign {-1 1} {
            set x [lindex $at($pin) 0]
            set yt $int1_chop($net,$sign)
            set yd [expr {$yo + 0.6}]
            int1_stack $x $yt 2 4
            int1_rect m4 [expr {$x - 0.2}] $yd [expr {$x + 0.2}] $yt
            int1_stack $x $yd 2 4
            int1_rect m2 [expr {$x - 0.18}] $yo [expr {$x + 0.18}] $yd
        }

        # ota outputs up into the left half of the output row, equal in length
        set yh [expr {$yo + 1.6}]
        set reach [expr {$int1_chop(ootn,-1) - $int1_chop(ootp,-1)}]
        foreach pin {outn outp} net {ootn ootp} dx [list -1.4 [expr {1.4 + $reach}]] {
            lassign $at($pin) x
            set xt [expr {$x + $dx}]
            set yt $int1_chop($net,-1)
            int1_rect m2 [expr {$x - 0.18}] $yo [expr {$x + 0.18}] [expr {$yh + 0.18}]
            int1_rect m2 $x [expr {$yh - 0.18}] $xt [expr {$yh + 0.18}]
            int1_stack $xt $yh 2 4
            int1_rect m4 [expr {$xt - 0.2}] $yh [expr {$xt + 0.2}] $yt
            int1_stack $xt $yt 2 4
        }

        # integrator outputs from the side buses into the ends of the output row
        foreach net {outp outn} sign {-1 1} {
            set xb $int1_bus($net)
            set y $int1_chop($net)
            set xe [expr {$axis + $sign * ($int1_chop(end) + 0.4)}]
            int1_rect m4 [expr {$xb - 0.5}] [expr {$y - 0.5}] [expr {$xb + 0.5}] $int1_bus($net,top)
            int1_stack $xb $y 3 4
            int1_rect m3 $xb [expr {$y - 0.2}] $xe [expr {$y + 0.2}]
            int1_stack $xe $y 2 3
            int1_rect m2 $xe [expr {$y - 0.18}] [expr {$axis + $sign * $int1_chop(middle)}] [expr {$y + 0.18}]
        }

        # chopper lines out to the verticals of both sides
        set lines [list cidb [expr {$yin + 9.0}] cixb [expr {$yin + 10.6}] \
            cid [expr {$yin - 1.0}] cix [expr {$yin - 2.6}] \
            codb [expr {$yout + 9.0}] coxb [expr {$yout + 10.6}] \
            cod [expr {$yout - 1.0}] cox [expr {$yout - 2.6}]]
        foreach {net y} $lines {
            int1_rect m3 [expr {$xl($net) - 0.2}] [expr {$y - 0.2}] [expr {$xr($net) + 0.2}] [expr {$y + 0.2}]
            foreach side {xl xr} {
                int1_stack [set ${side}($net)] $y 3 4
                set low($side,$net) $y
            }
        }

        # vss shields between neighbouring switching lines, the top one against the lowest row line
        set guards [list [expr {$yin + 11.4}] {cixb rst} [expr {$yin + 9.8}] {cidb cixb} \
            [expr {$yin - 1.8}] {cid cix} [expr {$yin - 3.4}] {cix coxb} \
            [expr {$yout + 9.8}] {codb coxb} [expr {$yout - 1.8}] {cod cox}]
        foreach {y pair} $guards {
            lassign $pair below above
            set x1 [expr {min($xl($below), $xl($above)) - 0.2}]
            set x2 [expr {max($xr($below), $xr($above)) + 0.2}]
            int1_rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            foreach side {xl xr} {
                int1_stack [set ${side}(vss)] $y 3 4
                set low($side,vss) [expr {min($low($side,vss), $y)}]
            }
        }

        # chopper rails to the supply verticals
        foreach yrow [list $yin $yout] {
            foreach net {vss vdd} yr {0.17 7.65} {
                set y [expr {$yrow + $yr}]
                foreach side {xl xr} sign {-1 1} {
                    set x [set ${side}($net)]
                    int1_rect m1 $x [expr {$y - 0.17}] [expr {$axis + $sign * $int1_chop(middle)}] [expr {$y + 0.17}]
                    int1_stack $x $y 1 4
                    set low($side,$net) [expr {min($low($side,$net), $y)}]
                }
            }
        }

        # clocks and vcm from the west verticals
        foreach pin {vcm p1 p1b p2 p2b} {
            lassign $at($pin) x y
            set xe [expr {$xo + 0.3}]
            if {[lindex [int1_pin gwasd2_ota1 $pin] 2] eq "m2"} {
                int1_rect m2 [expr {$xo - 1.0}] [expr {$y - 0.18}] [expr {$xo + 0.36}] [expr {$y + 0.18}]
                set xe [expr {$xo - 0.7}]
                int1_stack $xe $y 2 3
            }
            int1_rect m3 $xl($pin) [expr {$y - 0.15}] $xe [expr {$y + 0.15}]
            int1_stack $xl($pin) $y 3 4
            set low(xl,$pin) [expr {min($low(xl,$pin), $y)}]
        }

        # supplies onto the ota's rings
        set y [expr {$yo - 50.0}]
        foreach net {vss vdd} side {xl xr} xe [list $xo [expr {$xo + [lindex [int1_pin gwasd2_ota1 vdd] 1] + 0.17}]] \
            sign {-1 1} {
            set xs [expr {$xe + $sign * 1.0}]
            int1_rect m1 $xs [expr {$y - 0.3}] [expr {$xe - $sign * 0.34}] [expr {$y + 0.3}]
            int1_stack $xs $y 1 3
            int1_rect m3 [set ${side}($net)] [expr {$y - 0.3}] $xs [expr {$y + 0.3}]
            int1_stack [set ${side}($net)] $y 3 4
            set low($side,$net) [expr {min($low($side,$net), $y)}]
        }

        # bias and cmfb are ports of the core
        foreach pin {ib cmfb} dx {2.0 -2.0} {
            lassign $at($pin) x y
            set x [expr {$x + (($dx > 0) ? -0.15 : 0.15)}]
            int1_rect m3 $x [expr {$y - 0.15}] [expr {$x + $dx}] [expr {$y + 0.15}]
            common_label $pin m3 [expr {min($x, $x + $dx)}] [expr {$y - 0.15}] \
                [expr {max($x, $x + $dx)}] [expr {$y + 0.15}]
        }
    }

    # verticals
    foreach side {xl xr} {
        foreach net $int1_control {
            set x [set ${side}($net)]
            int1_rect m4 [expr {$x - 0.2}] [expr {$low($side,$net) - 0.3}] \
                [expr {$x + 0.2}] [expr {$yline($net) + 0.2}]
        }
    }

    # shield verticals as far down as both neighbours run
    foreach side {xl xr} sign {-1 1} {
        foreach shield $shields {
            lassign $shield slot below above
            set x [expr {($sign < 0) ? -27.0 - 0.8 * $slot : $right + 27.0 + 0.8 * $slot}]
            set bottom [expr {max($low($side,$below), $low($side,$above))}]
            int1_rect m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$ytop + 0.8 * $slot + 0.2}]
        }
    }

    # dummy ring to vss
    int1_rect m4 [expr {$xl(vss) - 0.2}] [expr {[lindex $int1_rowy 5] - 2}] \
        -2.5 [expr {[lindex $int1_rowy 5] + 2}]

    # ports
    set xc [expr {$right / 2.0}]
    foreach net {vcm vrefp vrefn p1 p1b p2 p2b p1d p1db dp dpb dn dnb rst cid cidb cix cixb cod codb cox coxb vdd vss} {
        common_label $net m3 [expr {$xc - 1}] [expr {$yline($net) - 0.2}] \
            [expr {$xc + 1}] [expr {$yline($net) + 0.2}]
    }
    set yp [expr {$ytop + 0.8 * $tracks + 1.0}]
    foreach net {p2d p2db} dx {-2 2} {
        int1_rect m3 [expr {$xc + $dx - 0.5}] $yp [expr {$xc + $dx + 0.5}] [expr {$yp + 1}]
        common_label $net m3 [expr {$xc + $dx - 0.5}] $yp [expr {$xc + $dx + 0.5}] [expr {$yp + 1}]
    }
    foreach net {vinp vinn} x [list $xl(vinp) $xr(vinn)] {
        set y [expr {$y0 + 1.4}]
        common_label $net m2 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
    }
    foreach net {outp outn} {
        set x $int1_bus($net)
        common_label $net m4 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1
    }
}

# both cells, the core's abstract
ota1_draw
int1_draw
load gwasd2_ota1
gds write gwasd2_ota1.gds
load gwasd2_integrator1
gds write gwasd2_integrator1.gds
lef write gwasd2_integrator1.lef -hide
quit -noprompt
