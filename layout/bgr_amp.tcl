set amp_units [units]
set amp_snap [snap]
units microns
snap internal

# DRAWING HELPERS

source [file join [file dirname [info script]] draw.tcl]
proc amp_hwire {layer y x1 x2 {width 0.5}} {draw_hwire $layer $y $x1 $x2 $width}
proc amp_vwire {layer x y1 y2 {width 0.5}} {draw_vwire $layer $x $y1 $y2 $width}

proc amp_stack {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
}

# generator instance with its bounding box's left edge at x, centred on y; returns its width
proc amp_device {name x y generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to $x [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
    return [expr {$x2 - $x1}]
}

# tap strip of kind nsub or psub on a horizontal or vertical centre line.  The local interconnect
# runs 0.08 um past the contact at each end, so that corners and tees keep their enclosure.
proc amp_tapline {kind a1 b1 a2 b2} {
    set along [expr {$a1 == $a2 ? "y" : "x"}]
    foreach {layer grow} [list ${kind}diff 0.235 ${kind}diffcont 0.085 li 0.085 viali 0.085 m1 0.24] {
        set gx $grow
        set gy $grow
        if {$layer eq "li"} {
            set g$along 0.165
        }
        draw_rect $layer [expr {$a1 - $gx}] [expr {$b1 - $gy}] [expr {$a2 + $gx}] [expr {$b2 + $gy}]
    }
}

proc amp_ring {kind x1 y1 x2 y2} {
    amp_tapline $kind $x1 $y1 $x2 $y1
    amp_tapline $kind $x1 $y2 $x2 $y2
    amp_tapline $kind $x1 $y1 $x1 $y2
    amp_tapline $kind $x2 $y1 $x2 $y2
}

# ROWS
# A row is a string of two-finger groups (S D S) between two dummy fingers of the same width.
# Each group is one generator instance, so no diffusion is shared between devices and the load's
# two sources stay apart.  The dummies are 1 um long: at the devices' L they would add 40 um to
# every PMOS row.  A dummy's strips and gate are strapped in metal1 and joined to the ring beside it.

set amp_dummy_l 1

# places a row from x, centred on y; returns the centres of its dummies and groups
proc amp_row {prefix generator w l x y gap pattern} {
    global amp_dummy_l
    set centres {}
    set last [expr {[llength $pattern] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        if {$i == 0 || $i == $last} {
            set width [amp_device ${prefix}_dummy$i $x $y $generator w $w l $amp_dummy_l nf 1 guard 0]
        } else {
            set width [amp_device ${prefix}_$i $x $y $generator w $w l $l nf 2 guard 0]
        }
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

# gate contact centre beyond the channel edge
proc amp_padoffset {generator} {
    return [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
}

proc amp_dummy {generator w x y xring} {
    global amp_dummy_l
    set strip [expr {$amp_dummy_l / 2.0 + 0.145}]
    set top [expr {$y + $w / 2.0 + [amp_padoffset $generator] + 0.115}]
    draw_rect m1 [expr {$x - $strip - 0.115}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + $strip + 0.115}] $top
    set outer [expr {$xring < $x ? $x - $strip : $x + $strip}]
    draw_rect m1 [expr {min($xring, $outer)}] [expr {$y - 0.5}] [expr {max($xring, $outer)}] [expr {$y + 0.5}]
}

# vias from a row's groups to its buses.  kinds maps a pattern letter to {source drain gate side},
# side t or b being the gate contacts used; buses maps a net to its bus's offset from the row's
# centre; the gate contacts used are added to the dict in gatesvar, by net.
proc amp_wire_row {generator w l y pattern centres kinds buses gatesvar} {
    upvar $gatesvar gates
    set pitch [expr {$l + 0.29}]
    set pad [expr {$w / 2.0 + [amp_padoffset $generator]}]
    foreach kind [lrange $pattern 1 end-1] x [lrange $centres 1 end-1] {
        lassign [dict get $kinds $kind] source drain gate side
        draw_via1 [expr {$x - $pitch}] [expr {$y + [dict get $buses $source]}]
        draw_via1 [expr {$x + $pitch}] [expr {$y + [dict get $buses $source]}]
        draw_via1 $x [expr {$y + [dict get $buses $drain]}]
        set ygate [expr {$side eq "t" ? $y + $pad : $y - $pad}]
        foreach xgate [list [expr {$x - $pitch / 2.0}] [expr {$x + $pitch / 2.0}]] {
            draw_via1 $xgate $ygate
            dict lappend gates $gate [list $xgate $ygate]
        }
    }
}

# metal2 buses across a row, the source's on to the ring at xring
proc amp_buses {y buses source xrow xend xring} {
    foreach {net offset} $buses {
        amp_hwire m2 [expr {$y + $offset}] $xrow [expr {$net eq $source ? $xring : $xend}]
    }
    if {$source ne ""} {
        draw_via1 $xring [expr {$y + [dict get $buses $source]}]
    }
}

# BLOCK
# From the bottom: vdd rail, pair 1 (two rows in the n-well on t1), pair 2 (n-well on t2), then
# the NMOS load under R_L in one substrate ring, with the tails in their own n-well on its right.
# Row buses run in metal2, and each net crosses the rows on one metal3 column.

proc amp_draw {} {
    if {[cellname list exists bgr_amp] ne "0"} {
        cellname delete bgr_amp
    }
    cellname create bgr_amp
    load bgr_amp

    set gap 0.4
    set ring 0.24
    set well 0.45
    set rail 0.6
    set xleft $well
    set xrow [expr {$xleft + $ring + $gap}]
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set gates {}

    # pair 1: rows of 26/20 fingers, ABBA on top, BAAB below
    set ring1 [expr {$rail + 0.16 + $ring}]
    set yrow1b [expr {$ring1 + $ring + $gap + 13.5}]
    set yrow1 [expr {$yrow1b + 28.0}]
    set pattern1 {D A B B A D}
    set pattern1b {D B A A B D}
    set centres1 [amp_row pair1t $pfet 26 20 $xrow $yrow1 0 $pattern1]
    set centres1b [amp_row pair1b $pfet 26 20 $xrow $yrow1b 0 $pattern1b]
    set xend [expr {[lindex $centres1 end] + 0.97}]
    set xright [expr {$xend + $gap + $ring}]
    set ring1top [expr {$yrow1 + 13.5 + $gap + $ring}]
    set width [expr {$xright + $well}]
    draw_rect nwell 0 [expr {$ring1 - $well}] $width [expr {$ring1top + $well}]
    amp_ring nsub $xleft $ring1 $xright $ring1top

    # a tap between the rows keeps every channel within 15 um of one (latch-up)
    amp_tapline nsub $xleft [expr {$yrow1b + 14.0}] $xright [expr {$yrow1b + 14.0}]

    set buses1 {t1 8.0 nd 0.0 ao -8.0}
    amp_wire_row $pfet 26 20 $yrow1 $pattern1 $centres1 {A {t1 nd vb t} B {t1 ao va b}} $buses1 gates
    amp_wire_row $pfet 26 20 $yrow1b $pattern1b $centres1b {A {t1 nd vb b} B {t1 ao va t}} $buses1 gates
    foreach centres [list $centres1 $centres1b] y [list $yrow1 $yrow1b] {
        amp_dummy $pfet 26 [lindex $centres 0] $y [expr {$xleft + $ring}]
        amp_dummy $pfet 26 [lindex $centres end] $y [expr {$xright - $ring}]
        amp_buses $y $buses1 t1 $xrow $xend $xright
    }

    # pair 2: one row of 22/20 fingers, ABBA (88 a side, 5.5 tail units)
    set w2 22
    set half2 [expr {$w2 / 2.0 + 0.5}]
    set ring2 [expr {$ring1top + 2 * $well + 1.3}]
    set yrow2 [expr {$ring2 + $ring + $gap + $half2}]
    set ring2top [expr {$yrow2 + $half2 + $gap + $ring}]
    set centres2 [amp_row pair2 $pfet $w2 20 $xrow $yrow2 0 $pattern1]
    draw_rect nwell 0 [expr {$ring2 - $well}] $width [expr {$ring2top + $well}]
    amp_ring nsub $xleft $ring2 $xright $ring2top
    set buses2 {t2 3.5 nd 0.0 ao -3.5}
    amp_wire_row $pfet $w2 20 $yrow2 $pattern1 $centres2 {A {t2 nd e1 t} B {t2 ao e3 b}} $buses2 gates
    amp_dummy $pfet $w2 [lindex $centres2 0] $yrow2 [expr {$xleft + $ring}]
    amp_dummy $pfet $w2 [lindex $centres2 end] $yrow2 [expr {$xright - $ring}]
    amp_buses $yrow2 $buses2 t2 $xrow $xend $xright

    # load: one row of 10/8 fingers, ABBAABBA
    set ring3 [expr {$ring2top + $well + 0.5 + $ring}]
    set yrow3 [expr {$ring3 + $ring + $gap + 5.44}]
    set pattern3 {D A B B A A B B A D}
    set centres3 [amp_row load $nfet 10 8 $xrow $yrow3 0.36 $pattern3]
    set xend3 [expr {[lindex $centres3 end] + 0.935}]
    set xright3 [expr {$xend3 + $gap + $ring}]
    set buses3 {nsd 3.3 nso 1.1 nd -1.1 ao -3.3}
    amp_wire_row $nfet 10 8 $yrow3 $pattern3 $centres3 {A {nsd nd nd t} B {nso ao nd t}} $buses3 gates
    amp_dummy $nfet 10 [lindex $centres3 0] $yrow3 [expr {$xleft + $ring}]
    amp_dummy $nfet 10 [lindex $centres3 end] $yrow3 [expr {$xright3 - $ring}]
    amp_buses $yrow3 $buses3 "" $xrow $xend3 $xright3

    # R_L above the load: bars from the bottom are dummy, rd, ro, ro, rd, dummy, each resistor two
    # 124.7 um segments in series, turned to run along the row
    set xres [expr {($xrow + $xend3) / 2.0}]
    set yres [expr {$yrow3 + 5.44 + 2.0 + 3.27}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 rl l 124.7 nx 6 guard 0
    select cell rl
    clockwise 90
    select cell rl
    lassign [box values] x1 y1 x2 y2
    move to [expr {$xres - ($x2 - $x1) / 2.0}] [expr {$yres - ($y2 - $y1) / 2.0}]
    select clear
    set ring3top [expr {$yres + 3.27 + 1.5 + $ring}]
    amp_ring psub $xleft $ring3 $xright3 $ring3top
    for {set i 0} {$i < 6} {incr i} {
        set bar($i) [expr {$yres + ($i - 2.5) * 1.17}]
    }

    # heads: vss to the ring, rd joined over ro in metal2, ro in metal1, nsd and nso down to the load
    set head0 [expr {$xres - 64.4}]
    set head1 [expr {$xres - 62.295}]
    set head2 [expr {$xres + 62.295}]
    set head3 [expr {$xres + 64.4}]
    draw_rect m1 [expr {$xleft + $ring}] [expr {$bar(0) - 0.295}] $head1 [expr {$bar(0) + 0.295}]
    draw_rect m1 [expr {$xleft + $ring}] [expr {$bar(3) - 0.295}] $head1 [expr {$bar(5) + 0.295}]
    draw_rect m1 $head2 [expr {$bar(0) - 0.295}] [expr {$xright3 - $ring}] [expr {$bar(0) + 0.295}]
    draw_rect m1 $head2 [expr {$bar(5) - 0.295}] [expr {$xright3 - $ring}] [expr {$bar(5) + 0.295}]
    draw_rect m1 $head2 [expr {$bar(2) - 0.295}] $head3 [expr {$bar(3) + 0.295}]
    set x [expr {$xres + 63.3}]
    draw_via1 $x $bar(1)
    draw_via1 $x $bar(4)
    amp_vwire m2 $x $bar(1) $bar(4) 0.32
    foreach {i net dx} {1 nsd 0.6 2 nso 1.7} {
        set x [expr {$head0 + $dx}]
        set y [expr {$yrow3 + [dict get $buses3 $net]}]
        amp_stack $x $bar($i)
        amp_vwire m3 $x $bar($i) $y 0.4
        draw_via2 $x $y
    }

    # tails in their own n-well on vdd, right of the substrate ring
    set pfets sky130_fd_pr__pfet_01v8
    set xwell [expr {$xright3 + 0.235 + 0.55}]
    set ywell [expr {$ring2top + $well + 1.3}]
    set ring4left [expr {$xwell + $well}]
    set ring4 [expr {$ywell + $well}]
    set yrow4 [expr {$ring4 + $ring + $gap + 7.0}]
    set x0 [expr {$ring4left + $ring + $gap}]
    set x1 [expr {$x0 + [amp_device xmt1 $x0 $yrow4 $pfets w 13 l 4 nf 2 guard 0]}]
    set tail1 [expr {($x0 + $x1) / 2.0}]
    set x0 [expr {$x1 + 1.0}]
    set x1 [expr {$x0 + [amp_device xmt2 $x0 $yrow4 $pfets w 11 l 4 nf 1 guard 0]}]
    set tail2 [expr {($x0 + $x1) / 2.0}]
    set ring4right [expr {$x1 + $gap + $ring}]
    set ring4top [expr {$yrow4 + 7.0 + $gap + $ring}]
    draw_rect nwell $xwell $ywell [expr {$ring4right + $well}] [expr {$ring4top + $well}]
    amp_ring nsub $ring4left $ring4 $ring4right $ring4top

    set column(vdd) [expr {$tail1 - 3.0}]
    set column(t1) [expr {$tail1 + 2.145}]
    set column(t2) $tail2
    set bus4(vdd) [expr {$yrow4 + 2.0}]
    set bus4(t1) $yrow4
    set bus4(t2) [expr {$yrow4 - 2.0}]
    amp_hwire m2 $bus4(vdd) $ring4left [expr {$tail2 - 2.145}]
    foreach x [list $ring4left [expr {$tail1 - 4.29}] [expr {$tail1 + 4.29}] [expr {$tail2 - 2.145}]] {
        draw_via1 $x $bus4(vdd)
    }
    amp_hwire m2 $bus4(t1) $tail1 $column(t1)
    draw_via1 $tail1 $bus4(t1)
    amp_hwire m2 $bus4(t2) $tail2 [expr {$tail2 + 2.145}]
    draw_via1 [expr {$tail2 + 2.145}] $bus4(t2)

    # the vss rail covers the ring's implant, which would otherwise stand out of the cell's box
    set height [expr {$ring3top - $ring + $rail}]

    # vbp: tail gates up to the top edge
    set y [expr {$yrow4 + 6.5 + 0.32}]
    draw_via1 [expr {$tail1 - 2.145}] $y
    draw_via1 [expr {$tail1 + 2.145}] $y
    draw_via1 $tail2 [expr {$yrow4 + 5.82}]
    amp_hwire m2 $y [expr {$tail1 - 2.145}] $tail2 0.32
    amp_vwire m2 $tail2 [expr {$yrow4 + 5.82}] [expr {$height - 0.16}] 0.32

    # GATE BUSES
    # Each runs from the left edge over its contacts; the two vb buses meet on a metal3 column.
    foreach net {vb va e1 e3} {
        set ys [lmap contact [dict get $gates $net] {lindex $contact 1}]
        set xs [lmap contact [dict get $gates $net] {lindex $contact 0}]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net eq "vb"} {
            set x1 [lindex $centres1 0]
            amp_hwire m2 $y2 0.2 $x2 0.4
            amp_hwire m2 $y1 $x1 $x2 0.4
            draw_via2 $x1 $y1
            draw_via2 $x1 $y2
            amp_vwire m3 $x1 $y1 $y2 0.4
            set pin(vb) [list [expr {$y2 - 0.2}] [expr {$y2 + 0.2}]]
        } else {
            draw_rect m2 0 [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
            set pin($net) [list [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]]
        }
    }
    set xs [lmap contact [dict get $gates nd] {lindex $contact 0}]
    set ynd [lindex [dict get $gates nd] 0 1]
    amp_hwire m2 $ynd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4

    # COLUMNS
    set column(nd) [expr {$xres - 2.0}]
    set column(ao) [expr {$xres + 2.0}]
    amp_vwire m3 $column(nd) [expr {$yrow1b + [dict get $buses1 nd]}] $ynd 0.4
    amp_vwire m3 $column(ao) [expr {$yrow1b + [dict get $buses1 ao]}] [expr {$height - 0.2}] 0.4
    amp_vwire m3 $column(t1) [expr {$yrow1b + [dict get $buses1 t1]}] $bus4(t1) 0.4
    amp_vwire m3 $column(t2) [expr {$yrow2 + [dict get $buses2 t2]}] $bus4(t2) 0.4
    amp_vwire m3 $column(vdd) [expr {$rail / 2.0}] $bus4(vdd) 0.4
    foreach y [list $yrow1b $yrow1] {
        foreach net {nd ao t1} {
            draw_via2 $column($net) [expr {$y + [dict get $buses1 $net]}]
        }
    }
    foreach net {nd ao t2} {
        draw_via2 $column($net) [expr {$yrow2 + [dict get $buses2 $net]}]
    }
    foreach net {nd ao} {
        draw_via2 $column($net) [expr {$yrow3 + [dict get $buses3 $net]}]
    }
    draw_via2 $column(nd) $ynd
    foreach net {vdd t1 t2} {
        draw_via2 $column($net) $bus4($net)
    }
    amp_stack $column(vdd) [expr {$rail / 2.0}]

    # RAILS AND PORTS
    draw_pin vdd m1 0 0 $width $rail 1
    port use power
    draw_pin vss m1 0 [expr {$height - $rail}] $width $height 2
    port use ground
    draw_pin vbp m2 [expr {$tail2 - 0.16}] [expr {$height - 0.32}] [expr {$tail2 + 0.16}] $height 3
    set index 4
    foreach net {va vb e1 e3} {
        lassign $pin($net) y1 y2
        draw_pin $net m2 0 $y1 0.4 $y2 $index
        incr index
    }
    draw_pin ao m3 [expr {$column(ao) - 0.2}] [expr {$height - 0.4}] [expr {$column(ao) + 0.2}] $height 8

    select clear
    box values 0 0 0 0
}

amp_draw

units $amp_units
snap $amp_snap
