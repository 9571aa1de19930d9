set macro_dir [file dirname [file normalize [info script]]]
set macro_units [units]
set macro_snap [snap]

# LEAVES
# The blocks come in as their own GDS, read only, so that each is written out again exactly as its
# script drew it: Magic drops the resistor marker of cells that it has already written once.
set macro_build [file join [file dirname $macro_dir] build layout]
gds readonly true
foreach macro_leaf {bgr_core bgr_bias bgr_ptat bgr_ctat} {
    gds read [file join $macro_build $macro_leaf.gds]
}
units microns
snap internal
source [file join $macro_dir draw.tcl]

# DRAWING HELPERS

# via3 with 0.4 um pads on metal3 and metal4
proc macro_via3 {x y} {
    draw_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a stack from metal1 to metal4 at (x, y)
proc macro_stack {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
    macro_via3 $x $y
}

# Shapes drawn by the router, kept to refuse two nets on one layer where they would touch:
# {net layer x1 y1 x2 y2}
set macro_shapes {}

proc macro_wire {net layer x1 y1 x2 y2} {
    global macro_shapes
    set space [expr {$layer eq "m2" ? 0.14 : 0.3}]
    foreach shape $macro_shapes {
        lassign $shape other olayer ox1 oy1 ox2 oy2
        if {$other eq $net || $olayer ne $layer} {
            continue
        }
        if {$x1 < $ox2 + $space && $ox1 < $x2 + $space && $y1 < $oy2 + $space && $oy1 < $y2 + $space} {
            error "bgr: $net and $other meet on $layer near ([format %.2f $x1], [format %.2f $y1])"
        }
    }
    lappend macro_shapes [list $net $layer $x1 $y1 $x2 $y2]
    draw_rect $layer $x1 $y1 $x2 $y2
}

proc macro_hwire {net layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    macro_wire $net $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc macro_vwire {net layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    macro_wire $net $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via2 of a net, its pads kept in the list
proc macro_via2 {net x y} {
    macro_wire $net m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    macro_wire $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw_via2 $x $y
}

# a stack onto a strap; its metal3 pad is 0.5 um a side for the minimum area
proc macro_tap {net x y} {
    macro_wire $net m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    macro_wire $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    macro_stack $x $y
}

# metal2 from a pin's rectangle, which it covers, to (x, y) on a line through the pin's centre
proc macro_from_pin {net pin x y} {
    lassign $pin px1 py1 px2 py2
    macro_wire $net m2 [expr {min($px1, $x - 0.19)}] [expr {min($py1, $y - 0.19)}] \
        [expr {max($px2, $x + 0.19)}] [expr {max($py2, $y + 0.19)}]
}

# PINS
# Leaf ports that reach the channels, as port name and the macro's net
set macro_right {
    xptat {ao ao va va vb vb vref vref}
    xctat {vbp vbp vbc vbc vb vb vcs vc vcd vc e3 e3 vref vref sleep sleep run run}
}
set macro_core_left {va va vb vb e3 e3 vc vc vref vref}
set macro_top_pins {
    xptat {vbc vbc sleep sleep run run}
    xcore {ao ao vbp vbp}
}
set macro_bottom_pins {vbp vbp vbc vbc sleep sleep run run}

# the metal of a leaf port's label, as m2 or m3, read in the leaf itself
set macro_cells {xbias bgr_bias xcore bgr_core xptat bgr_ptat xctat bgr_ctat}
proc macro_label_layer {cell port} {
    load $cell
    box values 0 0 0 0
    findlabel $port
    select area label
    set layers [setlabel layer]
    select clear
    if {![regexp {^metal([23])} [lindex $layers 0] - level]} {
        error "bgr: port $port of $cell is labelled on [lindex $layers 0], not metal2 or metal3"
    }
    return m$level
}

# one metal3 track a net in the centre channel, vref first between its shields; the nets of the
# top channel go on up to it
set macro_tracks {vref va vb e3 vc ao vbp vbc sleep run}
set macro_top_nets {ao vbp vbc sleep run}

proc macro_layer {pin} {
    global macro_layers
    return [dict get $macro_layers $pin]
}

# MACRO
# The core sits at the bottom right, bgr_ctat and bgr_ptat in a column left of it.  Between them a
# channel carries the vss and vdd straps (metal4) and one metal3 track a net, joined to the pins by
# metal2.  bgr_bias spans the top above a second channel of metal2 tracks with metal3 stubs.

proc macro_draw {} {
    global macro_right macro_core_left macro_top_pins macro_bottom_pins macro_tracks macro_top_nets
    if {[cellname list exists bgr] ne "0"} {
        cellname delete bgr
    }
    cellname create bgr
    load bgr

    set space 2.0
    set margin 1.2
    set pitch 0.8
    set strap 1.6

    # PLACEMENT
    lassign [draw_place bgr_ctat xctat 0 0] - - ctat_x2 ctat_y2
    lassign [draw_place bgr_ptat xptat 0 [expr {$ctat_y2 + $space}]] - ptat_y1 ptat_x2 ptat_y2
    set column [expr {max($ctat_x2, $ptat_x2)}]
    set x0 [expr {$column + $margin}]
    set x(vss) [expr {$x0 + $strap / 2.0}]
    set x(vdd) [expr {$x(vss) + $strap + 0.5}]
    set shield_left [expr {$x(vdd) + $strap / 2.0 + 0.8}]
    set index 1
    foreach net $macro_tracks {
        set x($net) [expr {$shield_left + $pitch * $index}]
        incr index [expr {$net eq "vref" ? 2 : 1}]
    }
    set shield_right [expr {$x(vref) + $pitch}]
    set xcore [expr {$x([lindex $macro_tracks end]) + $margin}]
    lassign [draw_place bgr_core xcore $xcore 0] - - core_x2 core_y2
    set ychannel [expr {max($ptat_y2, $core_y2) + $margin}]
    set index 0
    foreach net $macro_top_nets {
        set y($net) [expr {$ychannel + $pitch * $index}]
        incr index
    }
    set ybias [expr {$y([lindex $macro_top_nets end]) + $margin}]
    lassign [draw_place bgr_bias xbias 0 $ybias] - - bias_x2 bias_y2
    set width [expr {max($core_x2, $bias_x2)}]

    # CENTRE CHANNEL
    # Each pin is joined to its net's track by metal2 at the pin's height.
    foreach {instance pins} $macro_right {
        foreach {port net} $pins {
            set pin [draw_find $instance/$port]
            lassign $pin px1 py1 px2 py2
            set yp [expr {($py1 + $py2) / 2.0}]
            if {[macro_layer $instance/$port] eq "m3"} {
                macro_hwire $net m3 $yp $px1 [expr {$px2 + 0.3}]
                macro_via2 $net [expr {$px2 + 0.3}] $yp
                set pin [list [expr {$px2 + 0.3}] [expr {$yp - 0.19}] [expr {$px2 + 0.3}] [expr {$yp + 0.19}]]
            }
            macro_from_pin $net $pin $x($net) $yp
            macro_via2 $net $x($net) $yp
            lappend ends($net) $yp
        }
    }
    foreach {port net} $macro_core_left {
        set pin [draw_find xcore/$port]
        lassign $pin px1 py1 px2 py2
        set yp [expr {($py1 + $py2) / 2.0}]
        if {[macro_layer xcore/$port] eq "m3"} {
            set xp [expr {($px1 + $px2) / 2.0}]
            macro_via2 $net $xp $yp
            set pin [list [expr {$xp - 0.19}] [expr {$yp - 0.19}] [expr {$xp + 0.19}] [expr {$yp + 0.19}]]
        }
        macro_from_pin $net $pin $x($net) $yp
        macro_via2 $net $x($net) $yp
        lappend ends($net) $yp
    }
    foreach net $macro_top_nets {
        lappend ends($net) $y($net)
    }
    lappend ends(vref) 0.2
    foreach net $macro_tracks {
        set ys [lsort -real $ends($net)]
        macro_vwire $net m3 $x($net) [lindex $ys 0] [lindex $ys end]
    }

    # vref's shields, tied by metal2 across the vdd strap to a stack on the vss strap, above the
    # bottom rails
    lassign [draw_find xctat/vss] - - - py2
    set ytie [expr {$py2 + 1.0}]
    set vref_top [tcl::mathfunc::max {*}$ends(vref)]
    foreach xs [list $shield_left $shield_right] {
        macro_vwire vss m3 $xs $ytie $vref_top
        macro_via2 vss $xs $ytie
    }
    macro_hwire vss m2 $ytie $x(vss) $shield_right 0.38
    macro_tap vss $x(vss) $ytie

    # TOP CHANNEL
    # Metal3 stubs run from the pins above and below to each net's metal2 track.
    foreach net $macro_top_nets {
        set xs [list $x($net)]
        macro_via2 $net $x($net) $y($net)
        foreach {port pnet} $macro_bottom_pins {
            if {$pnet ne $net} continue
            lassign [draw_find xbias/$port] px1 py1 px2 py2
            set xp [expr {($px1 + $px2) / 2.0}]
            set ystub [expr {$py1 - 0.3}]
            if {[macro_layer xbias/$port] eq "m2"} {
                macro_from_pin $net [list $px1 $py1 $px2 $py2] $xp $ystub
                macro_via2 $net $xp $ystub
            } else {
                set ystub [expr {($py1 + $py2) / 2.0}]
            }
            macro_vwire $net m3 $xp $y($net) $ystub
            macro_via2 $net $xp $y($net)
            lappend xs $xp
        }
        foreach {instance pins} $macro_top_pins {
            foreach {port pnet} $pins {
                if {$pnet ne $net} continue
                lassign [draw_find $instance/$port] px1 py1 px2 py2
                set xp [expr {($px1 + $px2) / 2.0}]
                set ystub [expr {$py2 + 0.3}]
                if {[macro_layer $instance/$port] eq "m2"} {
                    macro_from_pin $net [list $px1 $py1 $px2 $py2] $xp $ystub
                    macro_via2 $net $xp $ystub
                }
                macro_vwire $net m3 $xp $py1 $y($net)
                macro_via2 $net $xp $y($net)
                lappend xs $xp
            }
        }
        macro_hwire $net m2 $y($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # SUPPLY
    # Every leaf's metal1 rails run on into the channel to a stack onto the straps.  The core's vdd
    # rail is at its bottom and its vss strap down its left edge.
    foreach instance {xctat xptat xbias} {
        foreach net {vdd vss} {
            lassign [draw_find $instance/$net] px1 py1 px2 py2
            set yr [expr {($py1 + $py2) / 2.0}]
            if {$px2 < $x($net)} {
                macro_wire $net m1 $px2 $py1 [expr {$x($net) + 0.2}] $py2
            }
            macro_tap $net $x($net) $yr
            lappend taps($net) $yr
        }
    }
    lassign [draw_find xcore/vdd] px1 py1 px2 py2
    set yr [expr {($py1 + $py2) / 2.0}]
    macro_wire vdd m1 [expr {$x(vdd) - 0.2}] $py1 $px1 $py2
    macro_tap vdd $x(vdd) $yr
    lappend taps(vdd) $yr
    # the core's vss strap takes bgr_ptat's vss rail on across the channel
    lassign [draw_find xcore/vss] - - px2 -
    lassign [draw_find xptat/vss] - py1 - py2
    macro_wire vss m1 $x(vss) $py1 $px2 $py2
    lappend taps(vss) [expr {$strap / 2.0}]
    lappend taps(vdd) [expr {$bias_y2 - $strap / 2.0}]
    foreach net {vss vdd} {
        set ys [lsort -real $taps($net)]
        set y1 [expr {max([lindex $ys 0], $strap / 2.0)}]
        macro_vwire $net m4 $x($net) $y1 [lindex $ys end] $strap
    }

    # PORTS
    set half [expr {$strap / 2.0}]
    draw_pin vdd m4 [expr {$x(vdd) - $half}] [expr {$bias_y2 - $strap}] [expr {$x(vdd) + $half}] $bias_y2 1
    port use power
    draw_pin vss m4 [expr {$x(vss) - $half}] 0 [expr {$x(vss) + $half}] $strap 2
    port use ground
    draw_pin vref m3 [expr {$x(vref) - 0.2}] 0 [expr {$x(vref) + 0.2}] 0.4 3
    for {set k 0} {$k < 8} {incr k} {
        draw_pin t$k m2 {*}[draw_find xcore/t$k] [expr {4 + $k}]
    }
    draw_pin pd [macro_layer xbias/pd] {*}[draw_find xbias/pd] 12

    select clear
    box values 0 0 0 0
    return [list $width $bias_y2]
}

set macro_layers {}
foreach {instance pins} [list {*}$macro_right xcore $macro_core_left {*}$macro_top_pins xbias $macro_bottom_pins xbias {pd pd}] {
    foreach {port net} $pins {
        dict set macro_layers $instance/$port [macro_label_layer [dict get $macro_cells $instance] $port]
    }
}
lassign [macro_draw] macro_width macro_height
puts "bgr: [format %.2f $macro_width] x [format %.2f $macro_height] um"

# GDS AND LEF
file mkdir $macro_build
gds write [file join $macro_build bgr.gds]
lef write [file join $macro_build bgr.lef] -hide

units $macro_units
snap $macro_snap
quit -noprompt
