proc common_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc common_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# kit device in a cell of its own, placed later by the centre of its diffusion
proc common_device {cell type params} {
    global common_centre
    if {[lsearch [cellname list allcells] $cell] >= 0} return
    set parent [cellname list self]
    load $cell -silent
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    if {[string match *fet* $type]} {
        select top cell
        select area ndiff,pdiff,ndc,pdc,nfet,pfet,nfetlvt,pfetlvt
        set savesnap [snap]
        snap internal
        lassign [select bbox] x1 y1 x2 y2
        snap $savesnap
        set common_centre($cell) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] \
            [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
        select clear
    }
    load $parent -silent
}

proc common_place {cell x y {orient 0}} {
    global common_centre
    lassign {0 0} cx cy
    if {[info exists common_centre($cell)]} {lassign $common_centre($cell) cx cy}
    select top cell
    box values 0 0 0 0
    getcell $cell $orient child ${cx}um ${cy}um parent ${x}um ${y}um
}

# unit switch, or a smaller one with the gate contacts kept where the unit has them
proc common_draw_switch {{cell gwasd2_switch} {wn 1} {wp 4}} {
    if {[lsearch [cellname list allcells] $cell] >= 0} return
    set parent [cellname list self]
    common_device ${cell}_n sky130_fd_pr__nfet_01v8_lvt \
        [list w $wn l 0.15 nf 1 guard 0 topc 0 botc 1]
    common_device ${cell}_p sky130_fd_pr__pfet_01v8_lvt \
        [list w $wp l 0.35 nf 1 guard 0 topc 1 botc 0]
    load $cell -silent
    set width 1.6
    set height 8.0
    set xc 0.8
    set yn [expr {1.6 - (1 - $wn) / 2.0}]
    set yp [expr {4.75 + (4 - $wp) / 2.0}]
    common_place ${cell}_n $xc $yn
    common_place ${cell}_p $xc $yp

    # wells and taps
    common_rect nwell 0 2.44 $width $height
    common_rect psd 0 0 $width 0.34
    common_rect psc 0.3 0.085 [expr {$width - 0.3}] 0.255
    common_rect nsd 0.18 7.48 [expr {$width - 0.18}] 7.82
    common_rect nsc 0.3 7.565 [expr {$width - 0.3}] 7.735
    foreach {y1 y2} {0 0.34 7.48 7.82} {
        common_rect li 0 $y1 $width $y2
        common_rect mcon 0.3 [expr {$y1 + 0.085}] [expr {$width - 0.3}] [expr {$y2 - 0.085}]
        common_rect m1 0 $y1 $width $y2
    }

    # source and drain straps
    common_rect m1 [expr {$xc - 0.435}] 1.1 [expr {$xc - 0.105}] 6.75
    common_rect m1 [expr {$xc + 0.105}] 1.1 [expr {$xc + 0.435}] 6.75

    # gate pads, big enough for a via1
    common_rect m1 [expr {$xc - 0.25}] 0.58 [expr {$xc + 0.25}] 0.94
    common_rect m1 [expr {$xc - 0.25}] 6.92 [expr {$xc + 0.25}] 7.28

    common_label vss m1 0 0 $width 0.34
    common_label vdd m1 0 7.48 $width 7.82
    common_label a m1 [expr {$xc - 0.435}] 4.0 [expr {$xc - 0.105}] 4.0
    common_label b m1 [expr {$xc + 0.105}] 4.0 [expr {$xc + 0.435}] 4.0
    common_label on m1 $xc 0.76 $xc 0.76
    common_label onb m1 $xc 7.1 $xc 7.1
    load $parent -silent
}

proc common_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    common_rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc common_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    common_rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# via stack between metal levels, centred on a point
proc common_via {x y from to} {
    set cut {0 0.26 0.28 0.32}
    set pad {0.36 0.38 0.5 0.5}
    set names {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $cut $level] / 2.0}]
        common_rect [lindex $names [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        foreach metal [list $level [expr {$level + 1}]] {
            set half [expr {[lindex $pad [expr {$metal - 1}]] / 2.0}]
            common_rect m$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# tap ring on its outer edge, 0.34 wide, strapped on li and metal1
proc common_ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set inner [list [expr {$x1 + 0.34}] [expr {$y1 + 0.34}] [expr {$x2 - 0.34}] [expr {$y2 - 0.34}]]
    lassign $inner ix1 iy1 ix2 iy2
    foreach side [list [list $x1 $y1 $x2 $iy1] [list $x1 $iy2 $x2 $y2] \
                      [list $x1 $y1 $ix1 $y2] [list $ix2 $y1 $x2 $y2]] {
        lassign $side a b c d
        foreach layer [list $tap li m1] {common_rect $layer $a $b $c $d}
    }
    foreach side [list [list [expr {$x1 + 0.3}] [expr {$y1 + 0.085}] [expr {$x2 - 0.3}] [expr {$iy1 - 0.085}]] \
                      [list [expr {$x1 + 0.3}] [expr {$iy2 + 0.085}] [expr {$x2 - 0.3}] [expr {$y2 - 0.085}]] \
                      [list [expr {$x1 + 0.085}] [expr {$iy1 + 0.3}] [expr {$ix1 - 0.085}] [expr {$iy2 - 0.3}]] \
                      [list [expr {$ix2 + 0.085}] [expr {$iy1 + 0.3}] [expr {$x2 - 0.085}] [expr {$iy2 - 0.3}]]] {
        lassign $side a b c d
        common_rect $contact $a $b $c $d
        common_rect mcon $a $b $c $d
    }
}
