set res_units [units]
set res_snap [snap]
units microns
snap internal

# DRAWING HELPERS

source [file join [file dirname [info script]] draw.tcl]
proc res_hwire {layer y x1 x2 {width 0.32}} {draw_hwire $layer $y $x1 $x2 $width}
proc res_vwire {layer x y1 y2 {width 0.32}} {draw_vwire $layer $x $y1 $y2 $width}
proc res_via2 {x y} {draw_via2 $x $y 0.38}

# tap strip under a metal1 rail: kind psub or nsub, centred on y
proc res_tap {kind x1 x2 y} {
    draw_rect ${kind}diff $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    draw_rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw_rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# poly contact up to metal1 at (x, y)
proc res_polycont {x y} {
    draw_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw_rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    draw_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# kit generator instance with its own origin (the centre of its bounding box) at (x, y)
proc res_device {name x y generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set b [box values]
    move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}] \
        [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]
    select clear
}

# TRIM BIT
# Rows from the bottom: vdd rail, PMOS, gate bridges, NMOS, vss rail, keeper, switches, vss rail.
# Every long-L gate is contacted on a poly bridge between its NMOS and PMOS, so the source and
# drain strips can run straight to the rails.

set res_bit_width 10.7
set res_bit_height 21.5
set res_bit_pins {top 4.78 bot 5.4 mid 9.15}

proc res_trimbit {} {
    global res_bit_width res_bit_height res_bit_pins
    set w $res_bit_width
    load bgr_trimbit
    box values 0 0 0 0

    # wells, taps and rails
    draw_rect nwell 0 0 $w 2.2
    res_tap nsub 0.2 [expr {$w - 0.2}] 0.455
    draw_rect m1 0 0.215 $w 0.695
    res_tap psub 0 $w 5.285
    res_tap psub 0 $w 21.035

    # devices
    res_device mi1p 4.6 1.3 sky130_fd_pr__pfet_01v8 w 0.42 l 8 guard 0 topc 0 botc 0
    res_device mi1n 4.6 3.65 sky130_fd_pr__nfet_01v8 w 2 l 8 guard 0 topc 0 botc 0
    res_device mi2p 9.75 1.51 sky130_fd_pr__pfet_01v8 w 0.84 l 0.5 guard 0 topc 0 botc 0
    res_device mi2n 9.75 2.86 sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 guard 0 topc 0 botc 0
    res_device mkp 4.6 6.285 sky130_fd_pr__nfet_01v8 w 0.42 l 8 guard 0 botc 0
    res_device msb 4.0 14.25 sky130_fd_pr__nfet_01v8 w 12 l 0.5 nf 4 guard 0 topc 0
    res_device mss 8.8 14.25 sky130_fd_pr__nfet_01v8 w 12 l 0.5 nf 4 guard 0 topc 0

    # inverter gates: poly bridges with their contacts
    draw_rect poly 0.6 1.6 8.6 2.55
    draw_rect poly 9.5 1.9 10.0 2.6
    res_polycont 1.0 2.3
    res_polycont 9.75 2.3

    # sources to the rails
    draw_rect m1 0.34 0.455 0.57 1.51
    draw_rect m1 9.24 0.455 9.47 1.93
    draw_rect m1 0.34 2.65 0.57 5.285
    draw_rect m1 9.24 2.65 9.47 5.285
    draw_rect m1 8.63 5.285 8.86 6.34

    # t: first gates, keeper drain, pin at the bottom edge
    draw_rect m1 0.295 2.14 1.2 2.46
    draw_via1 0.455 2.3
    draw_via1 0.455 6.13
    draw_rect m2 0.295 0 0.615 6.29

    # tb: first drains, keeper gate, second gates, bypass switch gate
    draw_rect m1 8.63 1.09 8.86 4.65
    draw_rect m1 8.63 2.14 9.865 2.46
    draw_via1 9.0 2.3
    draw_rect m1 8.4 6.5 9.16 6.82
    draw_via1 9.0 6.66
    res_vwire m2 9.0 2.3 7.2
    res_hwire m2 7.2 5.0 9.0
    res_vwire m2 5.0 7.2 7.8

    # tbuf: second drains, series switch gate
    draw_rect m1 10.03 1.09 10.26 3.07
    draw_via1 10.145 2.86
    res_vwire m2 10.145 2.86 7.8

    # switch gates: join the finger contacts, via just below
    foreach {x via} {4.0 5.0 8.8 10.145} {
        draw_rect m1 [expr {$x - 1.415}] 8.015 [expr {$x + 1.415}] 8.245
        draw_rect m1 [expr {$via - 0.16}] 7.64 [expr {$via + 0.16}] 8.245
        draw_via1 $via 7.8
    }

    # switch sources (outer and middle strips) to bot, drains to top and mid
    foreach x {4.0 8.8} {
        foreach i {-2 0 2} {
            draw_via1 [expr {$x + $i * 0.79}] 11.25
        }
        foreach i {-1 1} {
            draw_via1 [expr {$x + $i * 0.79}] 17.25
        }
        res_hwire m2 17.25 [expr {$x - 0.79}] [expr {$x + 0.79}]
    }
    res_hwire m2 11.25 2.42 10.38
    foreach {name x} $res_bit_pins {
        draw_rect m2 [expr {$x - 0.16}] [expr {$name eq "bot" ? 11.09 : 17.09}] [expr {$x + 0.16}] $res_bit_height
    }

    # labels
    set h $res_bit_height
    draw_pin vdd m1 0 0.215 $w 0.695 1
    draw_pin vss m1 0 5.045 $w 5.525 2
    draw_pin t m2 0.295 0 0.615 0.32 3
    set index 4
    foreach name {top mid bot} {
        set x [dict get $res_bit_pins $name]
        draw_pin $name m2 [expr {$x - 0.16}] [expr {$h - 0.32}] [expr {$x + 0.16}] $h $index
        incr index
    }
    draw_rect m1 0 20.795 $w 21.275
    draw_via1 1.2 5.285
    draw_via1 1.2 21.035
    res_vwire m2 1.2 5.285 21.035
    box values 0 0 0 0
}

# RESISTOR ARRAYS
# One generator instance is one row of unit bars inside its own p+ guard ring.  The unit pitch is
# 1.89 um; heads are metal1, 1.31 x 2.105 um, centred 17.7625 um above and below the row's centre,
# and the ring's contacts run 19.41 um from it.  A head's via sits 0.4 um off the bar's centre,
# right on top heads and left on bottom heads, so that the stubs coming into a channel from the
# row above never meet those from the row below.

set res_pitch 1.89
set res_head 17.7625
set res_ring 19.41

proc res_barx {array i} {
    global res_pitch
    lassign $array x y n
    return [expr {$x + ($i - ($n - 1) / 2.0) * $res_pitch}]
}

# y of bar heads: side t or b
proc res_heady {array side} {
    global res_head
    return [expr {[lindex $array 1] + ($side eq "t" ? $res_head : -$res_head)}]
}

# join the heads of bars i and j on one side in metal1
proc res_strap {array i j side} {
    set y [res_heady $array $side]
    draw_rect m1 [expr {[res_barx $array $i] - 0.655}] [expr {$y - 1.0525}] \
        [expr {[res_barx $array $j] + 0.655}] [expr {$y + 1.0525}]
}

# x of the centre line of a row's ring sides, from the row's centre
proc res_ringx {n} {
    global res_pitch
    return [expr {($n - 1) / 2.0 * $res_pitch + 1.27}]
}

# a row of n bars centred at (x, y), its guard ring on metal1 at vss, two dummies at each end
proc res_array {name x y n} {
    global res_ring
    res_device $name $x $y sky130_fd_pr__res_high_po_1p41 l 33.53 nx $n guard 1
    set array [list $x $y $n]
    set ring [res_ringx $n]
    foreach side {-1 1} {
        set yo [expr {$y + $side * $res_ring}]
        draw_rect viali [expr {$x - $ring - 0.085}] [expr {$yo - 0.085}] [expr {$x + $ring + 0.085}] [expr {$yo + 0.085}]
        draw_rect m1 [expr {$x - $ring - 0.145}] [expr {$yo - 0.145}] [expr {$x + $ring + 0.145}] [expr {$yo + 0.145}]
        set xo [expr {$x + $side * $ring}]
        draw_rect viali [expr {$xo - 0.085}] [expr {$y - $res_ring + 0.08}] [expr {$xo + 0.085}] [expr {$y + $res_ring - 0.08}]
        draw_rect m1 [expr {$xo - 0.145}] [expr {$y - $res_ring - 0.145}] [expr {$xo + 0.145}] [expr {$y + $res_ring + 0.145}]
    }
    foreach side {t b} {
        set yh [res_heady $array $side]
        draw_rect m1 [expr {$x - $ring}] [expr {$yh - 1.0525}] [expr {[res_barx $array 1] + 0.655}] [expr {$yh + 1.0525}]
        draw_rect m1 [expr {[res_barx $array [expr {$n - 2}]] - 0.655}] [expr {$yh - 1.0525}] [expr {$x + $ring}] [expr {$yh + 1.0525}]
    }
    return $array
}

# serpentine through bars i .. j, entered at side: returns the exit side
proc res_string {array i j side} {
    set s $side
    for {set k $i} {$k < $j} {incr k} {
        set s [expr {$s eq "t" ? "b" : "t"}]
        res_strap $array $k [expr {$k + 1}] $s
    }
    return [expr {$s eq "t" ? "b" : "t"}]
}

# via1 on a head, returns the pin {x y}
proc res_headpin {array i side} {
    set x [expr {[res_barx $array $i] + ($side eq "t" ? 0.4 : -0.4)}]
    set y [res_heady $array $side]
    draw_via1 $x $y
    return [list $x $y]
}

# CHANNEL
# Each net is one metal3 track, reached by metal2 stubs from its pins; tracks are handed out from
# ybase upwards, left edge first, 0.8 um apart.  Returns the number of tracks.

proc res_channel {nets ybase} {
    set spans {}
    foreach {name pins} $nets {
        set xs [lmap p $pins {lindex $p 0}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $pins]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 pins
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 1.2} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        set y [expr {$ybase + 0.8 * $track}]
        res_hwire m3 $y $x1 $x2 0.38
        foreach p $pins {
            lassign $p x yp
            res_vwire m2 $x $yp $y
            res_via2 $x $y
        }
    }
    return [llength $ends]
}

# R4 AND THE TRIM BITS
# Bars from the left: two dummies, bits 0 .. 7 (8, 4, 2, 1 in parallel, 2, 4, 8, 16 in series),
# two dummies.  The bits' segments end on bottom heads; the far node of a parallel bit runs down
# in metal2 over the gap to its right.  Trim bit k sits below, t0 .. t7 from the left.

set res_bits {0 8 1 4 2 2 3 1 4 2 5 4 6 8 7 16}

# draws R4 at (x, y) and the bits with trim bit 0 at x0; n4 arrives at n4pin; returns the
# channel's number of tracks
proc res_r4 {x y x0 n4pin} {
    global res_bits res_bit_width res_bit_height res_bit_pins res_pitch res_ring
    set h $res_bit_height
    for {set k 0} {$k < 8} {incr k} {
        box values [expr {$x0 + $k * $res_bit_width}] 0 [expr {$x0 + $k * $res_bit_width}] 0
        getcell bgr_trimbit
        identify xbit$k
        foreach {name dx} $res_bit_pins {
            set pin($k,$name) [list [expr {$x0 + $k * $res_bit_width + $dx}] $h]
        }
    }
    draw_via1 [lindex $pin(0,bot) 0] 21.035

    set n 49
    set array [res_array r4 $x $y $n]
    set i 2
    foreach {k units} $res_bits {
        set last [expr {$i + $units - 1}]
        if {$k <= 3} {
            if {$units > 1} {
                res_strap $array $i $last t
                res_strap $array $i $last b
            }
            set far [res_headpin $array $last t]
            set gap [expr {[res_barx $array $last] + $res_pitch / 2.0}]
            res_hwire m2 [lindex $far 1] [lindex $far 0] $gap
            set start [list $gap [lindex $far 1]]
        } else {
            res_string $array $i $last b
            set start [res_headpin $array $i b]
        }
        set end [res_headpin $array $last b]
        set node($k,start) $start
        set node($k,end) $end
        set i [expr {$last + 1}]
    }

    set nets {}
    lappend nets n4 [list $n4pin $node(7,start) $pin(7,top)]
    for {set k 1} {$k < 8} {incr k} {
        lappend nets b$k [list $pin($k,bot) $pin([expr {$k - 1}],top) $node([expr {$k - 1}],start)]
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend nets m$k [list $pin($k,mid) $node($k,end)]
    }
    set tracks [res_channel $nets [expr {$h + 1.0}]]

    # guard ring down to the trim bits' vss rail, which is stretched out to meet it
    set ring [res_ringx $n]
    foreach side {-1 1} {
        set xo [expr {$x + $side * $ring}]
        set xedge [expr {$side < 0 ? $x0 : $x0 + 8 * $res_bit_width}]
        draw_rect m1 [expr {$xo - 0.145}] 20.795 [expr {$xo + 0.145}] [expr {$y - $res_ring}]
        draw_rect m1 [expr {min($xo, $xedge) - 0.145}] 20.795 [expr {max($xo, $xedge) + 0.145}] 21.275
    }

    # rails and trim pins
    set x1 [expr {$x0 + 8 * $res_bit_width}]
    draw_pin vdd m1 $x0 0.215 $x1 0.695 1
    draw_pin vss m1 $x0 5.045 $x1 5.525 2
    for {set k 0} {$k < 8} {incr k} {
        set xp [expr {$x0 + $k * $res_bit_width + 0.295}]
        draw_pin t$k m2 $xp 0 [expr {$xp + 0.32}] 0.32 [expr {7 + $k}]
    }
    return $tracks
}

# R1, R2 AND R3
# Three rows a, b, c of 57 bars from the top, two dummies at each end.  Row c is row a turned
# about the centre of row b, and row b is its own mirror image, so R1, R2 and R3 share the centroid
# at the middle of row b.  Each string is listed as the runs it passes, in order, by row and first
# and last bar (counted from 0 at the first bar after the dummies).  Channel k lies above row k
# (channel 3 below row c), and a string walks through it from one run to the next.  va, e1, vref
# and vc leave row a upwards to the top edge, R2 ends on row a's ring and R3 leaves row c
# downwards (n4) to R4.

set res_paths {
    r1 {a 12 12  b 13 13  c 12 14  c 44 44  b 43 43  a 42 44}
    r2 {a 9 11  a 13 17  a 37 41  b 42 38  c 39 43  c 45 47  c 19 15  c 11 9  b 9 12  b 14 18
        b 44 47  a 47 45}
    r3 {a 0 8  a 18 36  a 48 56  b 56 48  b 37 19  b 8 0  c 0 8  c 20 38  c 48 56}
}

# draws the rows at x, row a at y and the rest row_pitch apart, with channel 3 below row c
# starting at ybase3; returns n4's pin and the number of tracks in each channel
proc res_r123 {x y row_pitch ytop ybase3} {
    global res_paths res_ring
    foreach row {a b c} k {0 1 2} {
        set array($row) [res_array r123$row $x [expr {$y - $k * $row_pitch}] 61]
    }

    foreach {name chunks} $res_paths {
        set level 0
        set previous {}
        set count 0
        foreach {row first last} $chunks {
            set k [lsearch {a b c} $row]
            set side [expr {$level == $k ? "t" : "b"}]
            set units [expr {abs($last - $first) + 1}]
            set exit [expr {$units % 2 ? ($side eq "t" ? "b" : "t") : $side}]
            set entry [res_headpin $array($row) [expr {$first + 2}] $side]
            if {$previous eq {}} {
                set start($name) $entry
            } else {
                lappend nets($level) $name.[incr count] [list $previous $entry]
            }
            res_string $array($row) [expr {min($first, $last) + 2}] [expr {max($first, $last) + 2}] \
                [expr {$first <= $last ? $side : $exit}]
            set previous [res_headpin $array($row) [expr {$last + 2}] $exit]
            set level [expr {$k + ($exit eq "b")}]
        }
        set end($name) $previous
    }

    # ports on the top edge
    set index 3
    foreach {pin x0 y0} [list va {*}$start(r1) e1 {*}$end(r1) vref {*}$start(r2) vc {*}$start(r3)] {
        res_vwire m2 $x0 $y0 [expr {$ytop - 0.16}]
        draw_pin $pin m2 [expr {$x0 - 0.16}] [expr {$ytop - 0.32}] [expr {$x0 + 0.16}] $ytop $index
        incr index
    }

    # R2 to the guard ring
    lassign $end(r2) x0 y0
    draw_rect m1 [expr {$x0 - 0.56}] $y0 [expr {$x0 + 0.16}] [expr {$y + $res_ring + 0.145}]

    # channels, each from the ring below it upwards; ring sides joined down the rows
    set tracks {}
    foreach level {0 1 2 3} {
        set ybase [expr {$level == 3 ? $ybase3 : $y - $level * $row_pitch + $res_ring}]
        lappend tracks [res_channel $nets($level) $ybase]
    }
    set ring [res_ringx 61]
    set ybottom [expr {$y - 2 * $row_pitch - $res_ring - 0.145}]
    foreach side {-1 1} {
        set xo [expr {$x + $side * $ring}]
        draw_rect m1 [expr {$xo - 0.145}] $ybottom [expr {$xo + 0.145}] [expr {$y + $res_ring + 0.145}]
    }
    return [list $end(r3) $tracks]
}

# BLOCK
# From the bottom: trim bits, R4's channel, R4, channel 3, rows c, b, a and channel 0.  The track
# counts below are what the channels need; the script stops if one needs more.

set res_tracks {2 4 4 3 7}   ;# channels 0 to 3, then R4's
lassign $res_tracks res_t0 res_t1 res_t2 res_t3 res_t4
set res_x [expr {[res_ringx 61] + 0.265}]
set res_y4 [expr {$res_bit_height + 1.0 + 0.8 * $res_t4 + $res_ring}]
set res_y3 [expr {$res_y4 + $res_ring}]
set res_pitch_rows [expr {2 * $res_ring + 0.8 * max($res_t1, $res_t2)}]
set res_ya [expr {$res_y3 + 0.8 * $res_t3 + $res_ring + 2 * $res_pitch_rows}]
set res_top [expr {$res_ya + $res_ring + 0.8 * $res_t0}]

res_trimbit
load bgr_res
lassign [res_r123 $res_x $res_ya $res_pitch_rows $res_top $res_y3] res_n4 res_used

# R4 is placed 0.65 um left of the trim bits' centre to keep every stub in its channel a metal2
# spacing away from the trim bits' pins.
set res_x4 [expr {$res_x - 0.65}]
set res_x0 [expr {$res_x - 4 * $res_bit_width}]
lappend res_used [res_r4 $res_x4 $res_y4 $res_x0 $res_n4]

# row c's ring to R4's ring
foreach res_side {-1 1} {
    set res_xring [expr {$res_x4 + $res_side * [res_ringx 49]}]
    draw_rect m1 [expr {$res_xring - 0.145}] $res_y3 [expr {$res_xring + 0.145}] \
        [expr {$res_ya - 2 * $res_pitch_rows - $res_ring}]
}
box values 0 0 0 0

units $res_units
snap $res_snap
foreach res_count $res_used res_limit $res_tracks {
    if {$res_count > $res_limit} {error "bgr_res: a channel needs $res_count tracks, $res_limit allowed"}
}
