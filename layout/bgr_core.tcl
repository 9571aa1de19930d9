set core_dir [file dirname [file normalize [info script]]]
set core_units [units]
set core_snap [snap]

foreach core_block {bgr_pnp bgr_res bgr_amp} {
    source [file join $core_dir $core_block.tcl]
}
units microns
snap internal

# DRAWING HELPERS

source [file join [file dirname [info script]] draw.tcl]
proc core_hwire {layer y x1 x2 {width 0.4}} {draw_hwire $layer $y $x1 $x2 $width}
proc core_vwire {layer x y1 y2 {width 0.4}} {draw_vwire $layer $x $y1 $y2 $width}

# CORE
# bgr_res sits at the bottom left and bgr_pnp, turned so that its pins face up, to its right.
# bgr_amp spans both above a routing channel, and its inputs come down the left edge beside it.
# vss (metal1) and vdd (metal2) run up the left edge to the amplifier's rails.

proc core_draw {} {
    if {[cellname list exists bgr_core] ne "0"} {
        cellname delete bgr_core
    }
    cellname create bgr_core
    load bgr_core

    set vss_strap {0 1.2}
    set vdd_strap {1.6 3.2}
    set xblocks 4.0
    set pitch 0.8
    set tracks {vc vref e1 e3 vb va}
    set column(e1) 0.6
    set column(e3) 1.4
    set column(vb) 2.2
    set column(va) 3.0

    # PLACEMENT
    lassign [draw_place bgr_res xres $xblocks 0] res_x1 res_y1 res_x2 res_y2
    lassign [draw_place bgr_pnp xpnp [expr {$res_x2 + 1.5}] 0 270] pnp_x1 pnp_y1 pnp_x2 pnp_y2
    set y [expr {$res_y2 - ($pnp_y2 - $pnp_y1)}]
    lassign [draw_move xpnp $pnp_x1 $y] pnp_x1 pnp_y1 pnp_x2 pnp_y2
    set ychannel [expr {$res_y2 + 0.5}]
    set yamp [expr {$ychannel + $pitch * [llength $tracks] - 0.2}]
    draw_place bgr_amp xamp $xblocks $yamp

    # CHANNEL
    # One metal3 track per net, reached by metal2 stubs from the pins below.  The amplifier's
    # inputs come down metal3 columns left of it, the outermost to the lowest track, so that no
    # two tracks cross; vc and vref run under them to the left edge.
    set index 0
    foreach net $tracks {
        set track($net) [expr {$ychannel + $pitch * $index}]
        incr index
    }
    set pins(vc) [list [draw_find xres/vc]]
    set pins(vref) [list [draw_find xres/vref]]
    set pins(va) [list [draw_find xres/va]]
    set pins(e1) [list [draw_find xres/e1] [draw_find xpnp/e1]]
    set pins(vb) [list [draw_find xpnp/vb]]
    set pins(e3) [list [draw_find xpnp/e3]]
    foreach net $tracks {
        set y $track($net)
        set xs {}
        foreach pin $pins($net) {
            lassign $pin x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            draw_rect m2 $x1 $y1 $x2 [expr {$y + 0.19}]
            draw_via2 $x $y
            lappend xs $x
        }
        set xstart [expr {[info exists column($net)] ? $column($net) : 0.2}]
        core_hwire m3 $y $xstart [tcl::mathfunc::max {*}$xs]
    }

    # amplifier inputs: va, vb and e3 go on to the left edge as ports
    foreach net {e1 e3 vb va} {
        lassign [draw_find xamp/$net] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        set x [expr {$net eq "e1" ? $column(e1) - 0.2 : 0}]
        draw_rect m2 $x $y1 $x2 $y2
        draw_via2 $column($net) $y
        core_vwire m3 $column($net) $track($net) $y
        set input($net) [list $y1 $y2]
    }

    # RAILS
    lassign [draw_find xres/vss] x1 y1 x2 y2
    draw_rect m1 0 $y1 $x1 $y2
    set vss_bottom $y1
    lassign [draw_find xamp/vss] x1 y1 x2 y2
    draw_rect m1 0 $y1 $x1 $y2
    set vss_top $y2
    lassign $vss_strap x1 x2
    draw_rect m1 $x1 $vss_bottom $x2 $vss_top

    lassign $vdd_strap xv1 xv2
    lassign [draw_find xres/vdd] x1 y1 x2 y2
    draw_rect m1 0 $y1 $x1 $y2
    set vdd_rail [list 0 $y1 $x1 $y2]
    set vdd_bottom $y1
    foreach x [list [expr {$xv1 + 0.4}] [expr {$xv2 - 0.4}]] {
        draw_via1 $x [expr {($y1 + $y2) / 2.0}]
    }
    lassign [draw_find xamp/vdd] x1 y1 x2 y2
    draw_rect m1 $xv1 $y1 $x1 $y2
    foreach x [list [expr {$xv1 + 0.4}] [expr {$xv2 - 0.4}]] {
        draw_via1 $x [expr {($y1 + $y2) / 2.0}]
    }
    draw_rect m2 $xv1 $vdd_bottom $xv2 $y2

    # The pnp array's guard ring joins the outer guard ring of the resistor rows, which is at vss
    # inside bgr_res, across the gap between the two blocks.
    set ybridge [expr {($pnp_y1 + $pnp_y2) / 2.0}]
    draw_rect m1 [expr {$res_x2 - 0.3}] [expr {$ybridge - 20.0}] [expr {$pnp_x1 + 0.7}] [expr {$ybridge + 20.0}]

    # PORTS
    draw_pin vdd m1 {*}$vdd_rail 1
    port use power
    draw_pin vss m1 0 $vss_bottom [lindex $vss_strap 1] $vss_top 2
    port use ground
    draw_pin vbp m2 {*}[draw_find xamp/vbp] 3
    draw_pin ao m3 {*}[draw_find xamp/ao] 4
    set index 5
    foreach net {va vb e3} {
        lassign $input($net) y1 y2
        draw_pin $net m2 0 $y1 0.4 $y2 $index
        incr index
    }
    foreach net {vc vref} {
        set y $track($net)
        draw_pin $net m3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] $index
        incr index
    }
    for {set k 0} {$k < 8} {incr k} {
        draw_pin t$k m2 {*}[draw_find xres/t$k] $index
        incr index
    }

    select clear
    box values 0 0 0 0
}

core_draw

# GDS
if {![info exists core_gds]} {
    set core_gds [file join [file dirname $core_dir] build layout bgr_core.gds]
}
file mkdir [file dirname $core_gds]
gds write $core_gds

units $core_units
snap $core_snap
if {![info exists core_no_quit]} {
    quit -noprompt
}
