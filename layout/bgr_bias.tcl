set bias_dir [file dirname [file normalize [info script]]]
set bias_units [units]
set bias_snap [snap]
units microns
snap internal

# DRAWING HELPERS

source [file join $bias_dir draw.tcl]

# Devices record their terminals as they are placed: strips {net x y1 y2 channel} and gate
# contacts {net x y channel}.  bias_channels ties each terminal to its net's track in the
# channel named, and the columns join a net's tracks across channels.
set bias_strips {}
set bias_gates {}

# MOS from the kit generator with its diffusion's lower left at (x, y), gate contacts on top for
# an nfet and at the bottom for a pfet; strips lists the net of every source/drain strip from the
# left, gates the net of every finger (one net for all).  Returns the diffusion's right edge.
proc bias_mos {name gen w l nf x y strips gates channels} {
    global bias_strips bias_gates
    set pfet [string match *pfet* $gen]
    box values 0 0 0 0
    magic::gencell sky130::$gen $name w $w l $l nf $nf guard 0 topc [expr {!$pfet}] botc $pfet
    select cell $name
    # the generator's box holds a pfet's own n-well, 0.18 um beside and 0.5 um below the
    # diffusion, and an nfet's poly end 0.13 um below it
    if {$pfet} {
        move to [expr {$x - 0.18}] [expr {$y - 0.5}]
    } else {
        move to $x [expr {$y - 0.13}]
    }
    select clear
    lassign $channels sd gc
    set pitch [expr {$l + 0.29}]
    set k 0
    foreach net $strips {
        lappend bias_strips [list $net [expr {$x + 0.145 + $k * $pitch}] $y [expr {$y + $w}] $sd]
        incr k
    }
    set ygate [expr {$pfet ? $y - 0.32 : $y + $w + 0.275}]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    set k 0
    foreach net $gates {
        if {$gc ne ""} {
            lappend bias_gates [list $net [expr {$x + 0.29 + $l / 2.0 + $k * $pitch}] $ygate $gc]
        }
        incr k
    }
    return [expr {$x + $nf * $l + ($nf + 1) * 0.29}]
}

# one metal1 strip over the gate contacts of a row whose fingers share their gate
proc bias_gatejoin {gen w x1 x2 y} {
    set pfet [string match *pfet* $gen]
    set ygate [expr {$pfet ? $y - 0.32 : $y + $w + 0.275}]
    draw_rect m1 [expr {$x1 + 0.29}] [expr {$ygate - 0.115}] [expr {$x2 - 0.29}] [expr {$ygate + 0.115}]
    return $ygate
}

# a dummy finger (L = 1) with its strips and gate strapped in metal1 from y1 to y2
proc bias_dummy {name gen w x y y1 y2} {
    bias_mos $name $gen $w 1 1 $x $y {} {} {"" ""}
    draw_rect m1 [expr {$x + 0.03}] $y1 [expr {$x + 1.55}] $y2
    return [expr {$x + 1.58}]
}

# tap strip of kind psub or nsub centred on y, with its metal1
proc bias_tap {kind x1 x2 y} {
    draw_rect ${kind}diff $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    draw_rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw_rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

proc bias_stack {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
}

# CHANNELS
# A channel is a set of metal2 tracks.  Each net of a channel gets one track from the leftmost
# to the rightmost of its terminals and columns, the tracks handed out from the left edge first.
# A strip whose track lies outside it reaches the track on a metal1 leg, a gate contact on a
# metal1 stub; nets listed as direct run their legs to a rail or tap instead.  A column is a
# metal3 wire on one net at x, with a via2 on each channel's track that it lists, a via stack
# on each y listed as {stack Y}, a via2 on each {via2 Y} (a metal2 wire drawn apart) and a bare
# end on each {end Y}.

proc bias_channels {channels direct columns} {
    global bias_strips bias_gates
    set terms {}
    foreach term $bias_strips {
        lassign $term net x y1 y2 channel
        if {$channel eq "" || $net eq "" || [dict exists $direct $channel $net]} {continue}
        dict lappend terms [list $channel $net] $x
    }
    foreach term $bias_gates {
        lassign $term net x y channel
        dict lappend terms [list $channel $net] $x
    }
    foreach column $columns {
        lassign $column net x ends
        foreach end $ends {
            if {[llength $end] == 1} {
                dict lappend terms [list $end $net] $x
            }
        }
    }

    # tracks
    set track {}
    dict for {channel ys} $channels {
        set spans {}
        dict for {key xs} $terms {
            lassign $key name net
            if {$name ne $channel} {continue}
            set xs [lsort -real -unique $xs]
            if {[llength $xs] < 2} {
                error "bgr_bias: net $net has one terminal in channel $channel"
            }
            lappend spans [list [lindex $xs 0] [lindex $xs end] $net]
        }
        set ends {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2 net
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 1.0} {incr k}
            if {$k >= [llength $ys]} {
                error "bgr_bias: channel $channel needs more than [llength $ys] tracks"
            }
            if {$k == [llength $ends]} {lappend ends $x2} else {lset ends $k $x2}
            set y [lindex $ys $k]
            dict set track $channel $net $y
            draw_hwire m2 $y $x1 $x2 0.32
        }
    }

    # strips: a via on the strip, or a leg to the track or to the net's rail
    foreach term $bias_strips {
        lassign $term net x y1 y2 channel
        if {$channel eq "" || $net eq ""} {continue}
        if {[dict exists $direct $channel $net]} {
            set yrail [dict get $direct $channel $net]
            draw_vwire m1 $x [expr {$yrail < $y1 ? $yrail : $y2}] [expr {$yrail < $y1 ? $y1 : $yrail}] 0.23
            continue
        }
        set y [dict get $track $channel $net]
        if {$y < $y1 + 0.2} {
            draw_vwire m1 $x $y $y1 0.23
        } elseif {$y > $y2 - 0.2} {
            draw_vwire m1 $x $y2 $y 0.23
        }
        draw_via1 $x $y
    }
    foreach term $bias_gates {
        lassign $term net x yg channel
        set y [dict get $track $channel $net]
        draw_vwire m1 $x $yg $y 0.23
        draw_via1 $x $y
    }

    # columns
    foreach column $columns {
        lassign $column net x ends
        set lows {}
        set highs {}
        foreach end $ends {
            set margin 0.2
            if {[llength $end] == 1} {
                set y [dict get $track $end $net]
                draw_via2 $x $y
            } else {
                lassign $end kind y
                switch $kind {
                    stack {bias_stack $x $y}
                    via2 {draw_via2 $x $y}
                    end {set margin 0}
                }
            }
            lappend lows [expr {$y - $margin}]
            lappend highs [expr {$y + $margin}]
        }
        draw_rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$lows] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$highs]
    }
}

# RESISTORS
# One row of vertical 0.69 um bars at a 1.17 um pitch: two dummies, R_N (41 units), R_B (12
# units) spread among R_C's 60 units so that they share a centroid, two dummies.  Each string
# has its own unit length for its exact value; the lengths differ by under 1 %.  Heads are
# joined in metal1 where a string runs on to the next bar; R_C steps over an R_B bar and R_B
# from one of its bars to the next on metal2, at their own levels on the heads.

set bias_rx0 172.735
set bias_ry 32.5
set bias_level {b 25.6 c 26.3 x 26.95}

proc bias_barx {i} {
    global bias_rx0
    return [expr {$bias_rx0 + $i * 1.17}]
}

# a run of n bars of length l from bar i
proc bias_resrun {name i n l} {
    global bias_ry bias_barl
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l nx $n guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set xc [expr {([bias_barx $i] + [bias_barx [expr {$i + $n - 1}]]) / 2.0}]
    move to [expr {$xc - ($x2 - $x1) / 2.0}] [expr {$bias_ry - ($y2 - $y1) / 2.0}]
    select clear
    for {set k $i} {$k < $i + $n} {incr k} {
        set bias_barl($k) $l
    }
}

# y range of the metal1 head of bar i on side t or b
proc bias_head {i side} {
    global bias_ry bias_barl
    set half [expr {$bias_barl($i) / 2.0}]
    if {$side eq "t"} {
        return [list [expr {$bias_ry + $half - 0.055}] [expr {$bias_ry + $half + 2.05}]]
    }
    return [list [expr {$bias_ry - $half - 2.05}] [expr {$bias_ry - $half + 0.055}]]
}

proc bias_strap {i j side} {
    lassign [bias_head $i $side] y1 y2
    draw_rect m1 [expr {[bias_barx $i] - 0.295}] $y1 [expr {[bias_barx $j] + 0.295}] $y2
}

# level y of a metal2 connection on a head: b (R_B's steps), c (R_C's), x (string ends)
proc bias_levely {kind side} {
    global bias_ry bias_level
    set dy [dict get $bias_level $kind]
    return [expr {$side eq "t" ? $bias_ry + $dy : $bias_ry - $dy}]
}

proc bias_hop {i j side kind} {
    set y [bias_levely $kind $side]
    draw_via1 [bias_barx $i] $y
    draw_via1 [bias_barx $j] $y
    draw_hwire m2 $y [bias_barx $i] [bias_barx $j] 0.32
}

# walks a string through bars (in order) entered at side; returns its exit side
proc bias_string {bars side kind} {
    set previous ""
    foreach i $bars {
        if {$previous ne ""} {
            if {$i == $previous + 1} {
                bias_strap $previous $i $side
            } else {
                bias_hop $previous $i $side $kind
            }
        }
        set side [expr {$side eq "t" ? "b" : "t"}]
        set previous $i
    }
    return $side
}

proc bias_resistors {} {
    global bias_ry

    # unit lengths: (R / units - 526 Ohm) / 470.97 Ohm/um for R_N 2120 um, R_B 614 um and
    # R_C 3100 um of the schematic
    set ln 50.62
    set lb 50.145
    set lc 50.57

    set rb {}
    set rc {}
    for {set p 0} {$p < 72} {incr p} {
        set kind [expr {($p < 36 && $p % 6 == 2) || ($p >= 36 && $p % 6 == 3) ? "b" : "c"}]
        lappend r$kind [expr {43 + $p}]
    }

    # bars
    bias_resrun rdl 0 2 $ln
    bias_resrun rn 2 41 $ln
    set count 0
    foreach i [concat $rb $rc] {set barkind($i) [expr {$i in $rb ? "b" : "c"}]}
    set start 43
    for {set i 44} {$i <= 115} {incr i} {
        if {$i == 115 || $barkind($i) ne $barkind($start)} {
            set n [expr {$i - $start}]
            bias_resrun r[incr count] $start $n [expr {$barkind($start) eq "b" ? $lb : $lc}]
            set start $i
        }
    }
    bias_resrun rdr 115 2 $lc

    # strings
    set bars {}
    for {set i 2} {$i <= 42} {incr i} {lappend bars $i}
    set nend [bias_string $bars b c]
    set bend [bias_string $rb b b]
    set cend [bias_string $rc t c]

    # dummies: both heads to vss, the top ones down an outer metal1 wire
    foreach {i j xo} [list 0 1 [expr {[bias_barx 0] - 1.0}] 115 116 [expr {[bias_barx 116] + 0.7}]] {
        bias_strap $i $j t
        bias_strap $i $j b
        lassign [bias_head $i t] y1 y2
        draw_rect m1 [expr {min($xo, [bias_barx $i])}] $y1 [expr {max($xo + 0.3, [bias_barx $j])}] $y2
        draw_rect m1 $xo 0 [expr {$xo + 0.3}] $y2
        lassign [bias_head $i b] y1 y2
        draw_rect m1 [expr {[bias_barx $i] - 0.295}] 0 [expr {[bias_barx $j] + 0.295}] $y2
    }

    # starts on the rails: R_N and R_B on vss, R_C on vdd
    foreach i [list 2 [lindex $rb 0]] {
        lassign [bias_head $i b] y1 y2
        draw_rect m1 [expr {[bias_barx $i] - 0.295}] 0 [expr {[bias_barx $i] + 0.295}] $y2
    }
    set i [lindex $rc 0]
    lassign [bias_head $i t] y1 y2
    draw_rect m1 [expr {[bias_barx $i] - 0.295}] $y1 [expr {[bias_barx $i] + 0.295}] 65

    # ends: their bars and sides
    return [list nrn 42 $nend nrb [lindex $rb end] $bend nrc [lindex $rc end] $cend]
}

# BLOCK
# Devices on the left, resistors on the right.  From the bottom: vss rail, the beta
# multiplier's NMOS array (two rows of 16/8 fingers, mn1, mn2 and mn3 in common centroid inside
# mdet) with the NMOS cascodes and the small NMOS on its right, a p-tap, then in the n-well the
# LVT cascodes, the PMOS mirror row with the small PMOS on its right, and the vdd rail.

proc bias_draw {} {
    if {[cellname list exists bgr_bias] ne "0"} {
        cellname delete bgr_bias
    }
    cellname create bgr_bias
    load bgr_bias
    set ::bias_strips {}
    set ::bias_gates {}

    set width 310.0
    set height 65.0
    set xdev 171.0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # rails, taps and well
    draw_rect m1 0 0 $width 1.6
    draw_rect m1 0 63.4 $width $height
    bias_tap psub 0.3 [expr {$xdev - 0.3}] 0.8
    bias_tap psub 0.3 [expr {$xdev - 0.3}] 19.6
    bias_tap psub 0.3 [expr {$xdev - 0.3}] 37.6
    draw_rect m1 0 0 0.3 37.84
    draw_rect nwell 0 41.9 $xdev $height
    bias_tap nsub 0.3 [expr {$xdev - 0.3}] 42.6
    bias_tap nsub 0.3 [expr {$xdev - 0.3}] 64.2

    # NMOS ARRAY
    # A mn1, B mn2, C mn3, M mdet; sources face outwards from the centre
    set rows {2.4 {M M B B B B A C B B B B M M} 20.4 {M M B B B B C A B B B B M M}}
    set nets {A {vss dn1} B {nrb dn2} C {vss dn3} M {nd su}}
    set index 0
    foreach {y pattern} $rows channel {low up} {
        set ylow [expr {$y < 10 ? 1.6 : 19.84}]
        set x [bias_dummy nad[incr index] $nfet 16 0.6 $y $ylow [expr {$y + 16.39}]]
        set x1 [expr {$x + 0.27}]
        set k 0
        foreach unit $pattern {
            set strips [dict get $nets $unit]
            if {$k >= 7} {set strips [lreverse $strips]}
            set x [bias_mos na[incr index] $nfet 16 8 1 [expr {$x + 0.27}] $y $strips vbn [list $channel ""]]
            incr k
        }
        bias_gatejoin $nfet 16 $x1 $x $y
        bias_dummy nad[incr index] $nfet 16 [expr {$x + 0.27}] $y $ylow [expr {$y + 16.39}]
    }

    # CASCODES AND SMALL NMOS
    set x [bias_dummy ncd1 $nfet 16 129.0 20.4 19.84 36.79]
    set x1 [expr {$x + 0.35}]
    foreach name {mnc1 mnc2 mnc3 mncr} source {dn1 dn2 dn3 nrn} drain {vbn vbp vbc vcn} {
        set x [bias_mos $name $nfet 16 2 2 [expr {$x + 0.35}] 20.4 [list $source $drain $source] vcn {up ""}]
    }
    bias_gatejoin $nfet 16 $x1 $x 20.4
    bias_dummy ncd2 $nfet 16 [expr {$x + 0.35}] 20.4 19.84 36.79

    set x 129.0
    set x [bias_mos mdsn $nfet 8 1 5 $x 7.0 {vss nd vss nd vss nd} sn {low nlg}]
    foreach {name w l drain gate} {
        msd 2 1 sn sn
        mst 0.42 1 vbp su
        mstc 0.42 1 vbc su
        moffsu 0.42 1 su sleep
        moffn 0.42 1 vbn sleep
        moffcn 0.42 1 vcn sleep
        mrnn 0.42 0.5 run sleep
        msln 0.42 0.5 sleep pdb
        mpdkp 0.42 8 pd pdb
        mpdin 2 8 pdb pd
    } {
        set x [bias_mos $name $nfet $w $l 1 [expr {$x + 0.4}] 10.3 [list vss $drain] $gate {low nlg}]
    }

    # LVT CASCODES
    set x [bias_dummy pld1 $plvt 8 0.6 43.6 42.36 51.6]
    set x1 [expr {$x + 0.35}]
    foreach name {mpc1 mpc2 mpc3 mpc} source {dp1 dp2 dp3 nrc} drain {vbp vbn vcn vbc} {
        set x [bias_mos $name $plvt 8 4 2 [expr {$x + 0.35}] 43.6 [list $source $drain $source] vbc {mid ""}]
    }
    set x [bias_mos msenc $plvt 4 4 1 [expr {$x + 0.35}] 43.6 {dsen sn} vbc {mid ""}]
    bias_gatejoin $plvt 8 $x1 $x 43.6
    bias_dummy pld2 $plvt 8 [expr {$x + 0.35}] 43.6 42.36 51.6

    # PMOS MIRROR
    # A mp1, B mp2, C mp3, S msen (4/8) in the centre
    set x [bias_dummy pmd1 $pfet 10 0.6 52.6 52.165 $height]
    set x1 [expr {$x + 0.27}]
    set k 0
    foreach unit {A B C S C B A} {
        set drain [dict get {A dp1 B dp2 C dp3 S dsen} $unit]
        set strips [expr {$k < 3 ? [list vdd $drain] : [list $drain vdd]}]
        set w [expr {$unit eq "S" ? 4 : 10}]
        set x [bias_mos pm[incr k] $pfet $w 8 1 [expr {$x + 0.27}] 52.6 $strips vbp {top ""}]
    }
    bias_gatejoin $pfet 10 $x1 $x 52.6
    bias_dummy pmd2 $pfet 10 [expr {$x + 0.27}] 52.6 52.165 $height

    # SMALL PMOS
    # the pull-up chain mpu1..mpu3 is one three-finger device, su1 and su2 its inner strips
    set x [bias_mos mpu $pfet 0.42 20 3 68.0 54.28 {vdd "" "" su} {sleep vss vss} {top mid}]
    foreach {name w l drain gate} {
        mpdip 0.42 8 pdb pd
        mslp 0.84 0.5 sleep pdb
        mrnp 0.84 0.5 run sleep
        moffp 0.42 1 vbp run
        moffc 0.42 1 vbc run
    } {
        set x [bias_mos $name $pfet $w $l 1 [expr {$x + 0.6}] [expr {54.7 - $w}] [list vdd $drain] $gate {top mid}]
    }

    # resistors and the wires from their string ends
    set ends [bias_resistors]
    set ry(t) [bias_levely x t]
    set ry(b) [bias_levely x b]
    foreach {net i side} $ends {
        set xend($net) [bias_barx $i]
        set yend($net) $ry($side)
    }
    draw_via1 $xend(nrb) $yend(nrb)
    draw_vwire m2 $xend(nrb) 2.4 $yend(nrb) 0.32
    draw_hwire m2 2.4 56 $xend(nrb) 0.32
    foreach {net y x} {nrn 39.0 165 nrc 40.0 54} {
        bias_stack $xend($net) $yend($net)
        draw_vwire m3 $xend($net) $y $yend($net) 0.4
        draw_via2 $xend($net) $y
        draw_hwire m2 $y $x $xend($net) 0.32
    }

    # WIRING
    set channels {}
    for {set k 0} {$k < 12} {incr k} {dict lappend channels low [expr {3.2 + 0.6 * $k}]}
    for {set k 0} {$k < 5} {incr k} {dict lappend channels nlg [expr {15.9 + 0.7 * $k}]}
    for {set k 0} {$k < 21} {incr k} {dict lappend channels up [expr {21.2 + 0.7 * $k}]}
    for {set k 0} {$k < 11} {incr k} {dict lappend channels mid [expr {44.0 + 0.7 * $k}]}
    for {set k 0} {$k < 11} {incr k} {dict lappend channels top [expr {55.3 + 0.7 * $k}]}
    set direct {low {vss 1.6} up {vss 19.84} top {vdd 63.4}}

    # via stacks on the gate strips sit 0.1 um off the contacts, away from the strips
    set vbn_n1 [expr {2.4 + 16 + 0.375}]
    set vbn_n2 [expr {20.4 + 16 + 0.375}]
    set columns [list \
        [list vbp 36 [list {end 0} up mid {stack 52.18}]] \
        [list vbc 38 [list {end 0} up {stack 43.18} mid]] \
        [list vbn 40 [list {end 0} [list stack $vbn_n1] [list stack $vbn_n2] up mid]] \
        {dp1 47 {mid top}} {dp2 48 {mid top}} {dp3 49 {mid top}} {dsen 50 {mid top}} \
        {sn 52 {up mid}} {vcn 53 {up mid}} {nrc 54 {mid {via2 40.0}}} \
        {nrb 56 {{via2 2.4} low up}} {dn1 57 {low up}} {dn2 58 {low up}} {dn3 59 {low up}} \
        {nd 60 {low up}} {su 61 {low up}} \
        {vbp 100 {up top}} {vbc 101 {up top}} {sleep 102 {up mid top}} {run 103 {up mid top}} \
        {pd 104 {up mid {end 65}}} {pdb 105 {up mid top}} {su 106 {up top}} \
        {vss 107 {{stack 37.6} mid}} \
        [list vcn 140 [list low up [list stack $vbn_n2]]] \
        {vbn 155 {up low}} {vbp 156 {up low}} {vbc 157 {up low}} \
        {sleep 158 {{end 0} low nlg up}} {run 160 {{end 0} low up}} \
        {pd 161 {low nlg up}} {pdb 162 {low nlg up}} {su 163 {low nlg up}} {sn 164 {low nlg up}} \
        {nrn 165 {up {via2 39.0}}}]
    bias_channels $channels $direct $columns

    # PORTS
    draw_pin vdd m1 0 63.4 $width $height 1
    port use power
    draw_pin vss m1 0 0 $width 1.6 2
    port use ground
    set index 3
    foreach {net x} {vbp 36 vbn 40 vbc 38} {
        draw_pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
        incr index
    }
    draw_pin pd m3 103.8 [expr {$height - 0.4}] 104.2 $height $index
    incr index
    foreach {net x} {sleep 158 run 160} {
        draw_pin $net m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4 $index
        incr index
    }

    select clear
    box values 0 0 0 0
}

bias_draw

# GDS
if {![info exists bias_gds]} {
    set bias_gds [file join [file dirname $bias_dir] build layout bgr_bias.gds]
}
file mkdir [file dirname $bias_gds]
gds write $bias_gds

units $bias_units
snap $bias_snap
if {![info exists bias_no_quit]} {
    quit -noprompt
}
