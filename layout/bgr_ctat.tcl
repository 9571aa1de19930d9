set ctat_dir [file dirname [file normalize [info script]]]
set ctat_units [units]
set ctat_snap [snap]
units microns
snap internal

# DRAWING HELPERS

source [file join $ctat_dir draw.tcl]

set ctat_width 125.0
set ctat_left 0.8
set ctat_right 107.0
set ctat_rail 1.6

# One metal1 column a net in a channel along the right edge; rows reach it on metal2.
set ctat_columns {vss vdd tc sc1 sc2 nlc1 nlc2 ncs ncd npc swc vbp sleep run vb vcs
    sm sd sr dm dd d3 dr gc oc vbc vcd e3 vref}
set ctat_xcolumn 108.0
set ctat_pitch 0.5

proc ctat_column {net} {
    global ctat_columns ctat_xcolumn ctat_pitch
    set i [lsearch -exact $ctat_columns $net]
    if {$i < 0} {error "bgr_ctat: no column for $net"}
    return [expr {$ctat_xcolumn + $i * $ctat_pitch}]
}

# metal2 from x at height y to the net's column
proc ctat_tochannel {net y x} {
    global ctat_reach
    set xc [ctat_column $net]
    draw_hwire m2 $y $x $xc 0.32
    draw_via1 $xc $y
    lappend ctat_reach($net) $y
}

# horizontal metal2 lane at y through vias at xs, on to the column
proc ctat_lane {net y xs} {
    foreach x $xs {
        draw_via1 $x $y
    }
    ctat_tochannel $net $y [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    if {$xmax > [ctat_column $net]} {
        draw_hwire m2 $y [ctat_column $net] $xmax 0.32
    }
}

# tap strip of kind nsub or psub centred on y
proc ctat_tap {kind x1 x2 y} {
    draw_rect ${kind}diff $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    draw_rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw_rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# generator instance with its bounding box's lower-left at (x, y); returns the bounding box
proc ctat_place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to [format %.3f $x] [format %.3f $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# MOS ROWS
# An item is {name generator w l nf stripes top bottom}: the nets of its diffusion strips from
# the left and of its gate contacts (top, bottom, or "" for one left unconnected), or
# {dummy name generator w ?l?}, 1 um long unless l is given.
# The row's devices are centred on y (align c) or have their diffusion's top at y (align t).
# Strips reach the buses (net -> y) through via1; gates reach the gate buses (gate -> y) through
# via1 on the contact, or on a metal1 riser where the bus lies off it.  Dummies are covered in
# metal1 down (or up) to the tap at ytap.  Returns the next free x.

proc ctat_gateoffset {generator} {
    return [expr {[string match *pfet* $generator] ? 0.32 : 0.275}]
}

proc ctat_mosrow {x y align items buses gatebuses ytap gap} {
    set starts {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "dummy"} {
            lassign $item kind name generator w l
            if {$l eq ""} {set l 1}
            set nf 1
        } else {
            lassign $item name generator w l nf stripes top bottom
        }
        set half [expr {$w / 2.0}]
        set yc [expr {$align eq "c" ? $y : $y - $half}]
        set options [list w $w l $l nf $nf guard 0]
        box values 0 0 0 0
        magic::gencell sky130::$generator $name {*}$options
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [format %.3f $x] [format %.3f [expr {$yc - ($y2 - $y1) / 2.0}]]
        select clear
        set xmid [expr {$x + ($x2 - $x1) / 2.0}]
        set pitch [expr {$l + 0.29}]
        set pad [expr {$half + [ctat_gateoffset $generator]}]
        if {$kind eq "dummy"} {
            set yfar [expr {$ytap > $yc ? $yc - $pad - 0.115 : $yc + $pad + 0.115}]
            set cover [expr {($l + 0.29) / 2.0 + 0.115}]
            draw_rect m1 [expr {$xmid - $cover}] [expr {min($yfar, $ytap)}] [expr {$xmid + $cover}] [expr {max($yfar, $ytap)}]
        } else {
            for {set i 0} {$i <= $nf} {incr i} {
                set xs [expr {$xmid + ($i - $nf / 2.0) * $pitch}]
                set net [lindex $stripes $i]
                draw_via1 $xs [dict get $buses $net]
                dict lappend starts $net $xs
            }
            foreach net [list $top $bottom] side {1 -1} {
                if {$net eq ""} continue
                set ypad [expr {$yc + $side * $pad}]
                set ybus [dict get $gatebuses $net]
                for {set i 0} {$i < $nf} {incr i} {
                    set xg [expr {$xmid + ($i - ($nf - 1) / 2.0) * $pitch}]
                    if {abs($ybus - $ypad) > 0.01} {
                        draw_vwire m1 $xg $ypad $ybus 0.3
                    }
                    draw_via1 $xg $ybus
                    dict lappend starts "gate:$net" $xg
                }
            }
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    dict for {key xs} $starts {
        if {[string match gate:* $key]} {
            set net [string range $key 5 end]
            ctat_tochannel $net [dict get $gatebuses $net] [tcl::mathfunc::min {*}$xs]
        } else {
            ctat_tochannel $key [dict get $buses $key] [tcl::mathfunc::min {*}$xs]
        }
    }
    return $x
}

# LANE DEVICES
# Small single-finger devices whose strips and gates reach metal2 lanes through the row on metal1
# risers.  An item is {name generator w l stripes gate}.  Each strip steps 0.45 um outwards, clear
# of the gate contacts, and a strip named "tap" runs down to the tap at ytap; gates leave from the
# top contact.  Returns {next x, terminals}, the terminals as net -> {x y}.

proc ctat_lanerow {x yc items ytap gap} {
    set terminals {}
    foreach item $items {
        lassign $item name generator w l stripes gate
        box values 0 0 0 0
        magic::gencell sky130::$generator $name w $w l $l nf 1 guard 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [format %.3f $x] [format %.3f [expr {$yc - ($y2 - $y1) / 2.0}]]
        select clear
        set xmid [expr {$x + ($x2 - $x1) / 2.0}]
        set pitch [expr {$l + 0.29}]
        foreach i {0 1} side {-1 1} {
            set xs [expr {$xmid + $side * $pitch / 2.0}]
            set xo [expr {$xs + $side * 0.45}]
            set net [lindex $stripes $i]
            draw_rect m1 [expr {min($xs, $xo) - 0.15}] [expr {$yc - 0.15}] [expr {max($xs, $xo) + 0.15}] [expr {$yc + 0.15}]
            if {$net eq "tap"} {
                draw_vwire m1 $xo $yc $ytap 0.3
            } else {
                dict lappend terminals $net [list $xo $yc]
            }
        }
        dict lappend terminals $gate [list $xmid [expr {$yc + $w / 2.0 + [ctat_gateoffset $generator]}]]
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }
    return [list $x $terminals]
}

# two terminal dictionaries as one
proc ctat_merge {first second} {
    dict for {net terminals} $second {
        foreach terminal $terminals {
            dict lappend first $net $terminal
        }
    }
    return $first
}

# lanes for terminals {x y}: metal1 risers to the lane's y, then ctat_lane
proc ctat_lanes {terminals lanes} {
    foreach {net y} $lanes {
        set xs {}
        foreach terminal [dict get $terminals $net] {
            lassign $terminal xt yt
            draw_vwire m1 $xt $yt $y 0.3
            lappend xs $xt
        }
        ctat_lane $net $y $xs
    }
}

# PULL-UPS
# The pull-up chain stacked in an n-well island inside an NMOS row centred on yc: mpu1 at the
# bottom, mpu3 at the top, joined at alternate ends; mpu2's and mpu3's gates joined between
# them.  moffg and the island's tap sit to the right.  Returns the terminals as net -> {x y}.

proc ctat_pullups {x yc} {
    set pfet sky130_fd_pr__pfet_01v8
    set terminals {}
    foreach name {xmpu1 xmpu2 xmpu3} dy {-2.5 0 2.5} {
        ctat_place $name $pfet $x [expr {$yc + $dy - 0.71}] w 0.42 l 20 nf 1 guard 0
    }
    set xmid [expr {$x + 10.47}]
    set xl [expr {$xmid - 10.145}]
    set xr [expr {$xmid + 10.145}]
    foreach dy {-2.5 0 2.5} {
        set y [expr {$yc + $dy}]
        draw_rect m1 [expr {$xl - 0.6}] [expr {$y - 0.15}] [expr {$xl + 0.15}] [expr {$y + 0.15}]
        draw_rect m1 [expr {$xr - 0.15}] [expr {$y - 0.15}] [expr {$xr + 0.6}] [expr {$y + 0.15}]
    }
    draw_vwire m1 [expr {$xr + 0.45}] [expr {$yc - 2.5}] $yc 0.3
    draw_vwire m1 [expr {$xl - 0.45}] $yc [expr {$yc + 2.5}] 0.3
    draw_vwire m1 $xmid [expr {$yc + 0.53}] [expr {$yc + 1.97}] 0.3
    dict lappend terminals vdd [list [expr {$xl - 0.45}] [expr {$yc - 2.5}]]

    # a tap at each end of the island, so that no p-diffusion is 15 um or more from one
    ctat_tap nsub [expr {$xl - 0.6}] [expr {$xl + 2.0}] [expr {$yc - 4.0}]
    draw_vwire m1 [expr {$xl - 0.45}] [expr {$yc - 2.5}] [expr {$yc - 4.0}] 0.32
    dict lappend terminals swc [list [expr {$xr + 0.45}] [expr {$yc + 2.5}]]
    dict lappend terminals sleep [list $xmid [expr {$yc - 3.03}]]
    dict lappend terminals vss [list $xmid [expr {$yc + 3.03}]]

    # moffg: gc to vdd while run is low
    set xg [expr {$x + 22.44}]
    ctat_place xmoffg $pfet $xg [expr {$yc - 0.71}] w 0.42 l 1 nf 1 guard 0
    set xmid [expr {$xg + 0.97}]
    set xl [expr {$xmid - 0.645}]
    set xr [expr {$xmid + 0.645}]
    draw_rect m1 [expr {$xl - 0.6}] [expr {$yc - 0.15}] [expr {$xl + 0.15}] [expr {$yc + 0.15}]
    draw_rect m1 [expr {$xr - 0.15}] [expr {$yc - 0.15}] [expr {$xr + 0.6}] [expr {$yc + 0.15}]
    dict lappend terminals gc [list [expr {$xl - 0.45}] $yc]
    dict lappend terminals vdd [list [expr {$xr + 0.45}] $yc]
    dict lappend terminals run [list $xmid [expr {$yc + 0.53}]]
    ctat_tap nsub [expr {$xmid - 0.8}] [expr {$xr + 0.6}] [expr {$yc - 2.6}]
    draw_rect nwell [expr {$x - 0.8}] [expr {$yc - 4.6}] [expr {$xr + 1.0}] [expr {$yc + 3.4}]
    return $terminals
}

# RESISTOR ARRAYS
# One generator instance is a row of equal bars; bar i of pattern is the letter of its resistor
# ("-" for a dummy).  Each resistor is a serpentine from its first bar, entered on side start:
# neighbours are joined in metal1 at their heads, others by a metal2 hop across the heads at the
# resistor's own offset from the head's centre.  Returns the two free ends as {bar side}.

set ctat_bar(0p69) {0.69 1.17}
set ctat_bar(1p41) {1.41 1.89}

proc ctat_resrow {name kind l pattern x y} {
    global ctat_bar
    lassign $ctat_bar($kind) wbar pitch
    lassign [ctat_place $name sky130_fd_pr__res_high_po_$kind $x $y l $l nx [llength $pattern] guard 0] x1 y1 x2 y2
    set xs {}
    for {set i 0} {$i < [llength $pattern]} {incr i} {
        lappend xs [expr {$x1 + $wbar / 2.0 + $i * $pitch}]
    }
    return [dict create xs $xs t [expr {$y2 - 1.0825}] b [expr {$y1 + 1.0825}] \
        half [expr {($wbar - 0.1) / 2.0}] pattern $pattern]
}

proc ctat_head {array i side} {
    return [list [lindex [dict get $array xs] $i] [dict get $array $side]]
}

proc ctat_string {array letter start offset} {
    set bars [lsearch -all -exact [dict get $array pattern] $letter]
    set half [dict get $array half]
    set side $start
    foreach i [lrange $bars 0 end-1] j [lrange $bars 1 end] {
        set side [expr {$side eq "t" ? "b" : "t"}]
        lassign [ctat_head $array $i $side] xi y
        set xj [lindex [dict get $array xs] $j]
        if {$j == $i + 1} {
            draw_rect m1 [expr {$xi - $half}] [expr {$y - 1.0525}] [expr {$xj + $half}] [expr {$y + 1.0525}]
        } else {
            set yh [expr {$y + $offset}]
            draw_via1 $xi $yh
            draw_via1 $xj $yh
            draw_hwire m2 $yh $xi $xj 0.32
        }
    }
    set last [expr {$side eq "t" ? "b" : "t"}]
    return [list [list [lindex $bars 0] $start] [list [lindex $bars end] $last]]
}

# metal1 from a head to y
proc ctat_headwire {array end y} {
    lassign $end i side
    lassign [ctat_head $array $i $side] x yh
    draw_vwire m1 $x $yh $y 0.3
    return $x
}

# a dummy bar shorted along its length, and joined to y
proc ctat_dummybar {array i y} {
    set x [lindex [dict get $array xs] $i]
    draw_vwire m1 $x [dict get $array b] [dict get $array t] 0.3
    draw_vwire m1 $x [dict get $array t] $y 0.3
}

# join two neighbouring heads in metal1
proc ctat_joinheads {array i j side} {
    set half [dict get $array half]
    set y [dict get $array $side]
    set xs [dict get $array xs]
    draw_rect m1 [expr {[lindex $xs $i] - $half}] [expr {$y - 1.0525}] [expr {[lindex $xs $j] + $half}] [expr {$y + 1.0525}]
}

# BLOCK
# From the bottom: vss rail, the OTA's degeneration and load resistors with rsc (0.69 um), the
# CS stage, the pre-charge and power-down NMOS and the pull-up island beside the OTA load, the
# OTA's input pair in its own n-well on tc, the cascodes with the tail and mpre, the copies in two
# mirrored pairs of rows, their source resistors (1.41 um), vdd rail.  C_CT lies over the middle
# on metal3 and metal4.

proc ctat_draw {} {
    global ctat_width ctat_left ctat_right ctat_rail ctat_reach ctat_columns ctat_height ctat_mimtap ctat_ycopies
    array unset ctat_reach
    if {[cellname list exists bgr_ctat] ne "0"} {
        cellname delete bgr_ctat
    }
    cellname create bgr_ctat
    load bgr_ctat

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set taps {}

    # vss rail
    ctat_tap psub 0.2 [expr {$ctat_width - 0.2}] [expr {$ctat_rail / 2.0}]
    draw_rect m1 0 0 $ctat_width $ctat_rail

    # R_LC, R_DG AND RSC
    # One array of 24 units a resistor: the load pair (ABBA, then BAAB, so that each string's vss
    # end lies beside a dummy), the degeneration pair, then rsc in four longer bars of its own.
    # Every string has an even count, so both of its ends are at the top heads.
    set unit069 43.125
    set lc {}
    for {set k 0} {$k < 6} {incr k} {lappend lc A B B A}
    for {set k 0} {$k < 6} {incr k} {lappend lc B A A B}
    set dg {}
    for {set k 0} {$k < 12} {incr k} {lappend dg C D D C}
    set pattern [concat - $lc - $dg -]
    set rres [ctat_resrow xrres 0p69 $unit069 $pattern $ctat_left 2.6]
    set ytop [expr {[dict get $rres t] + 1.0825}]
    set xrsc [expr {[lindex [dict get $rres xs] end] + 2 * 1.17}]
    lassign [ctat_place xrsc sky130_fd_pr__res_high_po_0p69 [expr {$xrsc - 0.345}] \
        [expr {$ytop - 39.76 - 4.16}] l 39.76 nx 4 guard 0] x1 y1 x2 y2
    set rsc [dict create xs [list $xrsc [expr {$xrsc + 1.17}] [expr {$xrsc + 2.34}] [expr {$xrsc + 3.51}]] \
        t [expr {$y2 - 1.0825}] b [expr {$y1 + 1.0825}] half 0.295 pattern {S S S S}]

    # hops of the two strings of a pair cross at the BAAB seam, so they sit apart
    lassign [ctat_string $rres A t -0.6] lc1_vss lc1_end
    lassign [ctat_string $rres B t 0.6] lc2_end lc2_vss
    lassign [ctat_string $rres C t -0.6] dg1_tc dg1_end
    lassign [ctat_string $rres D t 0.6] dg2_tc dg2_end
    lassign [ctat_string $rsc S t 0] sc_vss sc_end
    set last [expr {[llength $pattern] - 1}]
    set middle [llength $lc]
    incr middle
    ctat_joinheads $rres 0 1 t
    ctat_joinheads $rres [expr {$middle - 1}] $middle t
    ctat_joinheads $rres [lindex $dg1_tc 0] [lindex $dg2_tc 0] t
    set xs [dict get $rres xs]
    draw_rect m1 [expr {[lindex $xs end] - 0.295}] [expr {[dict get $rres t] - 1.0525}] \
        [expr {$xrsc + 0.295}] [expr {[dict get $rres t] + 1.0525}]
    foreach i [list 0 $middle $last] {
        ctat_dummybar $rres $i [expr {$ctat_rail / 2.0}]
    }

    # lanes above the array, vss first (from the last dummy, which carries it down to the rail)
    set y [expr {$ytop + 0.8}]
    draw_vwire m1 [lindex $xs end] [dict get $rres t] $y 0.3
    ctat_lane vss $y [list [lindex $xs end]]
    foreach end [list $lc1_end $lc2_end $dg1_tc $dg1_end $dg2_end] net {nlc1 nlc2 tc sc1 sc2} {
        set y [expr {$y + 0.7}]
        ctat_lane $net $y [ctat_headwire $rres $end $y]
    }
    set y [expr {$y + 0.7}]
    ctat_lane ncs $y [ctat_headwire $rsc $sc_end $y]

    # CS STAGE
    set ytap [expr {$y + 0.9}]
    lappend taps psub $ytap
    set ctat_mimtap $ytap
    set yc [expr {$ytap + 0.75 + 6.94 + 0.3}]
    set buses [dict create ncs [expr {$yc - 2.0}] gc [expr {$yc + 2.0}]]
    set stripes {}
    for {set i 0} {$i < 5} {incr i} {lappend stripes ncs gc}
    lappend stripes ncs
    set items [list [list dummy xmcs_d0 $nfet 13] [list xmcs $nfet 13 8 10 $stripes oc ""] \
        [list dummy xmcs_d1 $nfet 13]]
    ctat_mosrow 6.0 $yc c $items $buses [dict create oc [expr {$yc + 6.775}]] $ytap 0.5
    set ytap [expr {$yc + 6.94 + 1.05}]
    lappend taps psub $ytap

    # PRE-CHARGE AND POWER-DOWN NMOS, OTA LOAD
    # the small devices' lanes run through the load row, between its buses
    set yc [expr {$ytap + 1.05 + 5.44}]
    set items [list \
        [list xmdet $nfet 8 1 {tap swc} vcs] \
        [list xmoffsw $nfet 0.42 1 {swc tap} sleep] \
        [list xmoffe $nfet 0.42 4 {tap e3} sleep] \
        [list xmoffo $nfet 0.42 1 {tap oc} sleep] \
        [list xmsw $nfet 0.42 2 {oc npc} swc]]
    lassign [ctat_lanerow [expr {$ctat_left + 0.8}] $yc $items $ytap 1.2] x terminals
    set terminals [ctat_merge $terminals [ctat_pullups [expr {$x + 1.5}] $yc]]
    ctat_lanes $terminals [list sleep [expr {$yc - 4.5}] e3 [expr {$yc - 4.0}] vdd [expr {$yc - 3.5}] \
        npc [expr {$yc - 2.0}] gc [expr {$yc - 1.5}] run [expr {$yc + 1.5}] swc [expr {$yc + 2.0}] \
        oc [expr {$yc + 3.0}] vss [expr {$yc + 3.5}] vcs [expr {$yc + 4.4}]]
    set x [expr {$x + 1.5 + 25.1}]
    set buses [dict create nlc1 [expr {$yc - 3.0}] nlc2 [expr {$yc - 1.0}] ncd [expr {$yc + 1.0}] oc [expr {$yc + 3.0}]]
    set items [list [list dummy xml_d0 $nfet 10] \
        [list xmln1 $nfet 10 8 1 {nlc1 ncd} ncd ""] [list xmlo1 $nfet 10 8 1 {nlc2 oc} ncd ""] \
        [list xmlo2 $nfet 10 8 1 {oc nlc2} ncd ""] [list xmln2 $nfet 10 8 1 {ncd nlc1} ncd ""] \
        [list dummy xml_d1 $nfet 10]]
    ctat_mosrow [expr {max($x + 2.0, 58.0)}] $yc c $items $buses [dict create ncd [expr {$yc + 5.275}]] $ytap 0.5

    # OTA INPUT PAIR
    # n-well on tc; vb on the top gate contacts (mc1), vcs on the bottom ones (mc2)
    set ywell [expr {$yc + 5.6}]
    set ytc [expr {$ywell + 0.6}]
    set yc [expr {$ytc + 0.75 + 4.5}]
    set ywelltop [expr {$yc + 4.9}]
    draw_rect nwell 0.2 $ywell $ctat_right $ywelltop
    ctat_tap nsub $ctat_left [expr {$ctat_right - 0.3}] $ytc
    draw_via1 [expr {$ctat_right - 0.5}] $ytc
    ctat_tochannel tc $ytc [expr {$ctat_right - 0.5}]
    set buses [dict create sc1 [expr {$yc - 2.4}] sc2 [expr {$yc - 0.8}] ncd [expr {$yc + 0.8}] oc [expr {$yc + 2.4}]]
    set items [list [list dummy xmc_d0 $lvt 8] \
        [list xmc1a $lvt 8 20 1 {sc1 ncd} vb ""] [list xmc2a $lvt 8 20 1 {sc2 oc} "" vcs] \
        [list xmc2b $lvt 8 20 1 {oc sc2} "" vcs] [list xmc1b $lvt 8 20 1 {ncd sc1} vb ""] \
        [list dummy xmc_d1 $lvt 8]]
    ctat_mosrow 4.0 $yc c $items $buses [dict create vb [expr {$yc + 4.32}] vcs [expr {$yc - 4.32}]] $ytc 0.5

    set ywell [expr {$ywelltop + 1.4}]
    set ytap [expr {$ywell + 0.6}]
    lappend taps nsub $ytap

    # CASCODES, TAIL AND PRE-CHARGE SOURCE
    # diffusion tops aligned, so that the gate contacts line up; the tail and mpre (vdd body)
    # share the cascodes' well, their gates lifted to a vbp bus above vbc
    set ydiff [expr {$ytap + 1.05 + 0.5 + 10.0}]
    set buses {}
    foreach net {d3 vdd e3 dm tc gc dd npc vcd dr vref} k {0.7 1.25 1.8 2.9 3.45 4.0 5.1 5.65 6.2 7.3 8.4} {
        dict set buses $net [expr {$ydiff - $k}]
    }
    set items [list [list dummy xcas_d0 $lvt 10] \
        [list xmrc $lvt 9.87 4 9 {dr vref dr vref dr vref dr vref dr vref} vbc ""] \
        [list xmmc $lvt 10 4 4 {dm gc dm gc dm} vbc ""] \
        [list xmdc $lvt 10 4 4 {dd vcd dd vcd dd} vbc ""] \
        [list xm3c $lvt 4 4 1 {d3 e3} vbc ""] \
        [list dummy xcas_d1 $lvt 10] \
        [list xmt $pfet 8 4 1 {vdd tc} vbp ""] [list xmpre $pfet 8 4 2 {npc vdd npc} vbp ""]]
    ctat_mosrow 4.0 $ydiff t $items $buses [dict create vbc [expr {$ydiff + 0.32}] vbp [expr {$ydiff + 1.0}]] $ytap 0.5
    # vbc's port leaves from a bus-free height, 1.5 um or more from the neighbouring ports
    ctat_tochannel vbc [expr {$ydiff - 4.0}] [ctat_column vbc]
    # vref's port leaves 1.76 um below its bus, clear of the vss tie that the macro's channel
    # makes at a height of 100 um
    ctat_tochannel vref [expr {$ydiff - 10.16}] [ctat_column vref]
    set ytap [expr {$ydiff + 0.5 + 1.2}]
    lappend taps nsub $ytap

    # COPIES
    # Four rows of 8/16 fingers around the common centroid: M master, D the vcd copy, R the
    # vref copy (nine fingers, one at the centre), Q Q3's copy, X a full-size dummy.
    set grid {{X D M R R} {M R R R D} {D R Q R M} {R R M D X}}
    set finger(M) {sm dm}
    set finger(D) {sd dd}
    set finger(R) {sr dr}
    set finger(Q) {sd d3}
    # Rows are built in pairs, the upper one mirrored, so that a pair shares one gc bus between
    # its rows and needs no tap there.
    set row 0
    foreach letters [lreverse $grid] {
        if {$row % 2} {
            set yc [expr {$yc + 9.8}]
            set ygc [expr {$yc - 4.9}]
            set rowtap [expr {$yc + 5.55}]
            set gates {"" gc}
        } else {
            set yc [expr {$ytap + 5.55}]
            set ygc [expr {$yc + 4.9}]
            set rowtap $ytap
            set gates {gc ""}
        }
        set buses {}
        foreach net {sr sm d3 sd dd dm dr} k {-3.3 -2.2 -1.1 0 1.1 2.2 3.3} {
            dict set buses $net [expr {$yc + $k}]
        }
        set items [list [list dummy xcp${row}_d0 $lvt 8]]
        set col 0
        foreach letter $letters {
            set name xcp${row}_$col$letter
            switch $letter {
                X {lappend items [list dummy $name $lvt 8 16]}
                Q {lappend items [list $name $lvt 2.8 16 1 $finger(Q) {*}$gates]}
                default {lappend items [list $name $lvt 8 16 1 $finger($letter) {*}$gates]}
            }
            incr col
        }
        lappend items [list dummy xcp${row}_d1 $lvt 8]
        ctat_mosrow 4.0 $yc c $items $buses [dict create gc $ygc] $rowtap 0.5
        if {$row % 2} {
            set ytap $rowtap
            lappend taps nsub $ytap
        }
        incr row
    }
    set ynwell [expr {$ytap + 0.6}]
    set ctat_ycopies $ytap

    # SOURCE RESISTORS
    # rsr is 12 units of 4.71 kOhm, rsm 27 and rsd 24 with a short bar at the right end that
    # makes up the rest.  Every string starts at the bottom heads, where the lanes run; rsm and
    # the short bar end at the top, on the vdd rail.
    set unit141 19.26
    set half {M D R M D M D R M D M D R M D M D M R D M D M R D M D M R D M}
    set pattern_s [concat - [lreverse $half] M $half]
    set ybottom [expr {$ytap + 3.8}]
    set rs [ctat_resrow xrs 1p41 $unit141 $pattern_s $ctat_left $ybottom]
    set yrs [expr {[dict get $rs t] + 1.0825}]
    set xtrim [expr {[lindex [dict get $rs xs] end] + 1.89}]
    lassign [ctat_place xrsd_trim sky130_fd_pr__res_high_po_1p41 [expr {$xtrim - 0.705}] $ybottom \
        l 15.625 nx 1 guard 0] x1 y1 x2 y2
    set trim [dict create xs [list $xtrim] t [expr {$y2 - 1.0825}] b [expr {$y1 + 1.0825}] half 0.655]

    set height [expr {$yrs + 0.6 + $ctat_rail}]
    set ctat_height $height
    set yrail [expr {$height - $ctat_rail / 2.0}]
    lassign [ctat_string $rs M b -0.7] m_first m_last
    lassign [ctat_string $rs D b 0] d_first d_last
    lassign [ctat_string $rs R b 0.7] r_first r_last
    ctat_headwire $rs $m_last $yrail
    ctat_headwire $trim {0 t} $yrail
    set xd [lindex [dict get $rs xs] [lindex $d_last 0]]
    set yh [dict get $rs b]
    draw_via1 $xd $yh
    draw_via1 $xtrim $yh
    draw_hwire m2 $yh $xd $xtrim 0.32

    # lanes below the array; the first dummy joins vdd to the rail
    set x0 [lindex [dict get $rs xs] 0]
    ctat_dummybar $rs 0 $yrail
    set y [expr {$ybottom - 0.8}]
    draw_vwire m1 $x0 [dict get $rs b] $y 0.3
    ctat_lane vdd $y [list $x0 [ctat_headwire $rs $r_last $y]]
    foreach end [list $m_first $d_first $r_first] net {sm sd sr} {
        set y [expr {$y - 0.7}]
        ctat_lane $net $y [ctat_headwire $rs $end $y]
    }

    # TAPS AND WELLS
    # psub taps run into the vss column; nsub taps reach the vdd column on metal2
    set xvss [ctat_column vss]
    foreach {kind y} $taps {
        if {$kind eq "psub"} {
            ctat_tap psub $ctat_left $ctat_right $y
            draw_rect m1 $ctat_right [expr {$y - 0.24}] $xvss [expr {$y + 0.24}]
            lappend ctat_reach(vss) $y
        } else {
            ctat_tap nsub $ctat_left [expr {$ctat_right - 0.3}] $y
            draw_via1 [expr {$ctat_right - 0.5}] $y
            ctat_tochannel vdd $y [expr {$ctat_right - 0.5}]
        }
    }
    set ybottomwell [lindex $taps [expr {[lsearch -exact $taps nsub] + 1}]]
    draw_rect nwell 0.2 [expr {$ybottomwell - 0.6}] $ctat_right $ynwell

    # vdd rail
    draw_rect m1 0 [expr {$height - $ctat_rail}] $ctat_width $height
    return $height
}

ctat_draw

# C_CT
# A 4 x 4 array of 28 um units over the middle of the block, its top below the copies.  Its
# bottom plates are joined into one metal3 plane on vss, taken down at the left end of a psub
# tap; the top plates' column stubs are joined on metal4 above the array and taken down to oc
# beside the channel.

proc ctat_mim {ycentre ytap} {
    global ctat_width ctat_reach ctat_left
    set xc [expr {$ctat_width / 2.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcct w 28 l 28 nx 4 ny 4 bconnect 0
    select cell xcct
    move to [format %.3f [expr {$xc - 61.52}]] [format %.3f [expr {$ycentre - 59.2}]]
    select clear
    set top [expr {$ycentre + 58.6}]
    draw_rect m3 [expr {$xc - 61.52}] [expr {$ycentre - 58.6}] [expr {$xc + 61.52}] $top

    set xoc [ctat_column oc]
    draw_rect m4 [expr {$xc - 47.58}] [expr {$top + 0.3}] [expr {$xoc + 0.4}] [expr {$top + 1.4}]
    draw_rect m4 [expr {$xoc - 0.4}] [expr {$top + 0.3}] [expr {$xoc + 0.4}] [expr {$top + 2.5}]
    draw_rect m3 [expr {$xoc - 0.4}] [expr {$top + 1.5}] [expr {$xoc + 0.4}] [expr {$top + 3.5}]
    draw_rect via3 [expr {$xoc - 0.2}] [expr {$top + 1.8}] [expr {$xoc + 0.2}] [expr {$top + 2.2}]
    draw_via2 $xoc [expr {$top + 3.0}]
    draw_via1 $xoc [expr {$top + 3.0}]
    lappend ctat_reach(oc) [expr {$top + 3.0}]

    # vss in the gap between the first two columns of units, clear of the cap layer
    set x [expr {$xc - 31.06}]
    draw_via1 $x $ytap
    draw_via2 $x $ytap
}

# COLUMNS AND PORTS
proc ctat_finish {height mimy mimtap ports} {
    global ctat_reach ctat_columns ctat_width ctat_rail
    ctat_mim $mimy $mimtap
    foreach net $ctat_columns {
        if {![info exists ctat_reach($net)]} {error "bgr_ctat: nothing reaches column $net"}
        set ys $ctat_reach($net)
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        draw_vwire m1 [ctat_column $net] $y1 $y2 0.3
    }

    draw_pin vdd m1 0 [expr {$height - $ctat_rail}] $ctat_width $height 1
    port use power
    draw_pin vss m1 0 0 $ctat_width $ctat_rail 2
    port use ground
    set index 3
    foreach {net y} $ports {
        set x [ctat_column $net]
        draw_hwire m2 $y $x [expr {$ctat_width - 0.16}] 0.32
        draw_pin $net m2 [expr {$ctat_width - 0.5}] [expr {$y - 0.16}] $ctat_width [expr {$y + 0.16}] $index
        incr index
    }
    select clear
    box values 0 0 0 0
}

# PORTS
# Each signal port is one of its net's buses carried on to the right edge.
set ctat_ports {}
foreach {ctat_net ctat_pick} {vbp min vbc min vb min vcs max vcd min e3 max vref min sleep min run min} {
    lappend ctat_ports $ctat_net [tcl::mathfunc::$ctat_pick {*}$ctat_reach($ctat_net)]
}
# C_CT's top plates reach the oc column among the copies, clear of the buses that cross it
ctat_finish $ctat_height [expr {$ctat_ycopies - 5.0 - 58.6}] $ctat_mimtap $ctat_ports

# GDS
if {![info exists ctat_gds]} {
    set ctat_gds [file join [file dirname $ctat_dir] build layout bgr_ctat.gds]
}
file mkdir [file dirname $ctat_gds]
gds write $ctat_gds

units $ctat_units
snap $ctat_snap
if {![info exists ctat_no_quit]} {
    quit -noprompt
}
