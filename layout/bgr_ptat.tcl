set ptat_dir [file dirname [file normalize [info script]]]
set ptat_units [units]
set ptat_snap [snap]
units microns
snap internal

# DRAWING HELPERS

source [file join $ptat_dir draw.tcl]
proc ptat_hwire {layer y x1 x2 {width 0.32}} {draw_hwire $layer $y $x1 $x2 $width}
proc ptat_vwire {layer x y1 y2 {width 0.32}} {draw_vwire $layer $x $y1 $y2 $width}

proc ptat_stack {x y} {
    draw_via1 $x $y
    draw_via2 $x $y
}

proc ptat_via3 {x y} {
    draw_rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    draw_rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    draw_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# generator instance with its bounding box's lower-left corner at (x, y)
proc ptat_place {name x y generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to $x $y
    select clear
}

# tap strip of kind nsub or psub under a metal1 line centred on y
proc ptat_tap {kind x1 x2 y} {
    draw_rect ${kind}diff $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    draw_rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw_rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    draw_rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# MOS GEOMETRY
# The kit's MOS generators (guard 0) draw fingers upright: source and drain strips in metal1,
# strip k at a fixed offset plus k finger pitches from the left, and a gate contact bar in
# metal1 above and below each finger.  kind is p or n.

proc ptat_strip {kind x l k} {
    set first [expr {$kind eq "p" ? 0.325 : 0.145}]
    return [expr {$x + $first + $k * ($l + 0.29)}]
}

proc ptat_stripy {kind y w} {
    set lo [expr {$kind eq "p" ? 0.5 : 0.44}]
    return [list [expr {$y + $lo}] [expr {$y + $w + $lo}]]
}

proc ptat_gatey {kind y w side} {
    if {$kind eq "p"} {
        return [expr {$side eq "t" ? $y + $w + 0.82 : $y + 0.18}]
    }
    return [expr {$side eq "t" ? $y + $w + 0.715 : $y + 0.165}]
}

# centre of finger j's gate bar
proc ptat_gatex {kind x l j} {
    return [expr {[ptat_strip $kind $x $l $j] + ($l + 0.29) / 2.0}]
}

# metal1 bar joining the gate bars of fingers 0 .. nf-1 on one side
proc ptat_gatebar {kind x y w l nf side} {
    set yc [ptat_gatey $kind $y $w $side]
    set x1 [expr {[ptat_strip $kind $x $l 0] + 0.165}]
    set x2 [expr {[ptat_strip $kind $x $l $nf] - 0.165}]
    draw_rect m1 $x1 [expr {$yc - 0.115}] $x2 [expr {$yc + 0.115}]
}

# A leg takes a strip of a single-finger device out sideways (side l or r), clear of the gate
# bars, and up or down to yto.  Returns the leg's centre x.
proc ptat_leg {kind x y w l k side yto} {
    set sx [ptat_strip $kind $x $l $k]
    lassign [ptat_stripy $kind $y $w] lo hi
    if {$side eq "l"} {
        draw_rect m1 [expr {$sx - 0.565}] $lo [expr {$sx + 0.115}] $hi
        set xc [expr {$sx - 0.415}]
    } else {
        draw_rect m1 [expr {$sx - 0.115}] $lo [expr {$sx + 0.565}] $hi
        set xc [expr {$sx + 0.415}]
    }
    draw_rect m1 [expr {$xc - 0.15}] [expr {min($lo, $yto)}] [expr {$xc + 0.15}] [expr {max($hi, $yto)}]
    return $xc
}

# metal1 stub from the top gate bar's centre up to yto
proc ptat_gatestub {kind x y w l yto} {
    set xc [ptat_gatex $kind $x $l 0]
    set yc [ptat_gatey $kind $y $w t]
    draw_rect m1 [expr {$xc - 0.15}] [expr {$yc - 0.115}] [expr {$xc + 0.15}] $yto
    return $xc
}

# a dummy's strips and nearer gate bar tied in metal1 to a rail or tap at yrail, below or above
proc ptat_dummy {kind x y w yrail} {
    set s0 [ptat_strip $kind $x 1 0]
    set s1 [ptat_strip $kind $x 1 1]
    lassign [ptat_stripy $kind $y $w] lo hi
    if {$yrail < $lo} {
        draw_rect m1 [expr {$s0 - 0.115}] $yrail [expr {$s1 + 0.115}] [expr {$lo + 0.1}]
    } else {
        draw_rect m1 [expr {$s0 - 0.115}] [expr {$hi - 0.1}] [expr {$s1 + 0.115}] $yrail
    }
}

# RESISTOR GEOMETRY
# One generator instance is a row of bars; an array is {x y pitch half l}, half being a head's
# half width.  Heads are metal1, centred 1.0825 um above the row's bottom and l + 3.0775 above it.

proc ptat_bar {array i} {
    lassign $array x y pitch half
    return [expr {$x + $half + 0.05 + $i * $pitch}]
}

proc ptat_heady {array side} {
    lassign $array x y pitch half l
    return [expr {$side eq "t" ? $y + $l + 3.0775 : $y + 1.0825}]
}

proc ptat_strap {array i j side} {
    lassign $array x y pitch half
    set yc [ptat_heady $array $side]
    set x1 [ptat_bar $array [expr {min($i, $j)}]]
    set x2 [ptat_bar $array [expr {max($i, $j)}]]
    draw_rect m1 [expr {$x1 - $half}] [expr {$yc - 1.0525}] [expr {$x2 + $half}] [expr {$yc + 1.0525}]
}

# serpentine through bars in the given order, entered at side: returns the exit side
proc ptat_run {array bars side} {
    set s $side
    foreach a [lrange $bars 0 end-1] b [lrange $bars 1 end] {
        set s [expr {$s eq "t" ? "b" : "t"}]
        ptat_strap $array $a $b $s
    }
    return [expr {$s eq "t" ? "b" : "t"}]
}

proc ptat_array {name x y generator w l n} {
    ptat_place $name $x $y $generator l $l nx $n guard 0
    set half [expr {$w > 1 ? 0.655 : 0.295}]
    return [list $x $y [expr {$w + 0.48}] $half $l]
}

proc ptat_seq {a b} {
    set step [expr {$b >= $a ? 1 : -1}]
    set bars {}
    for {set i $a} {$i != $b + $step} {incr i $step} {
        lappend bars $i
    }
    return $bars
}

# BLOCK
# From the bottom: vss rail, the CS stage and its replica (NMOS row), the copies' source
# resistors in two rows with R_Z, R_S and R_REP beside them, the start-up and power-down devices,
# then the n-well with the copy row and the cascodes.  The cascodes sit two on each side of P,
# whose finger is taller than the others.  C_C lies over the NMOS row and the source resistors.
# Row buses run in metal2 and cross rows on metal3 columns; under the MIM only metal1 and metal2
# are used.

proc ptat_draw {} {
    if {[cellname list exists bgr_ptat] ne "0"} {
        cellname delete bgr_ptat
    }
    cellname create bgr_ptat
    load bgr_ptat

    set width 125.0
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfets sky130_fd_pr__pfet_01v8
    set nfets sky130_fd_pr__nfet_01v8

    # VERTICAL PLAN
    set ytap_n 24.5
    set yr1 25.25
    set unit 25.035
    set rowh [expr {$unit + 4.165}]
    set ytrack0 [expr {$yr1 + $rowh + 0.3}]
    set yr2 [expr {$ytrack0 + 1.5 + 0.27}]
    set ywell [expr {$yr2 + $rowh + 0.6}]
    set ytap_w [expr {$ywell + 0.6}]
    set yc [expr {$ytap_w + 1.1}]
    set wk 12.8
    set ytap_c [expr {$yc + 17.33}]
    set yk [expr {$yc + 17.66}]
    set height [expr {$yk + $wk + 3.3}]
    set ytap_s [expr {$yr1 + 30.8}]
    set ys [expr {$ytap_s + 1.5}]
    set ytracks [expr {$ys + 10.0}]
    set yp [expr {$ytracks + 4.2 + 2.8}]

    # RAILS AND TAPS
    draw_rect m1 0 0 $width 1.6
    ptat_tap psub 0.3 [expr {$width - 0.3}] 0.8
    draw_rect m1 0 [expr {$height - 1.6}] $width $height
    ptat_tap nsub 0.8 [expr {$width - 0.8}] [expr {$height - 0.8}]
    ptat_tap psub 1.8 [expr {$width - 0.8}] $ytap_n
    # vss reaches the tap above the NMOS row up both edges; the rail itself carries no vias
    draw_rect m1 0.3 0 1.1 [expr {$ytap_n + 0.24}]
    draw_rect m1 0.3 [expr {$ytap_n - 0.24}] 1.8 [expr {$ytap_n + 0.24}]
    draw_rect m1 123.9 0 124.7 [expr {$ytap_n + 0.24}]
    ptat_tap psub 85.3 [expr {$width - 0.8}] $ytap_s
    ptat_tap nsub 0.8 [expr {$width - 0.8}] $ytap_w
    # The copy fingers are 16 um tall, so a tap below them alone leaves their tops out of
    # LU.3's 15 um reach: a second tap, split around P's finger, runs along their tops.
    ptat_tap nsub 0.8 53.6 $ytap_c
    ptat_tap nsub 71.4 [expr {$width - 0.8}] $ytap_c
    draw_rect nwell 0.3 $ywell [expr {$width - 0.3}] $height
    draw_rect nwell 87.3 [expr {$yp - 1.3}] [expr {$width - 0.3}] [expr {$ywell + 0.1}]

    # vdd runs down both edges of the n-well, and down the left edge to the resistors' vdd line
    draw_rect m1 0.3 [expr {$ytap_n + 0.4}] 1.1 $height
    draw_rect m1 [expr {$width - 1.0}] [expr {$ytap_w - 0.24}] [expr {$width - 0.3}] $height

    # NMOS ROW
    # mcs (10 fingers of 20/8) and its replica mrep (4 fingers), a dummy at each end
    set yn 2.4
    set wn 20
    ptat_place xdn0 2.0 $yn $nfet w $wn l 1 nf 1 guard 0
    ptat_place xmcs 3.94 $yn $nfet w $wn l 8 nf 10 guard 0
    ptat_place xmrep 87.49 $yn $nfet w $wn l 8 nf 4 guard 0
    ptat_place xdn1 121.3 $yn $nfet w $wn l 1 nf 1 guard 0
    ptat_dummy n 2.0 $yn $wn 1.6
    ptat_dummy n 121.3 $yn $wn 1.6

    set bus(ncs) [expr {$yn + 5.5}]
    set bus(gp) [expr {$yn + 15.0}]
    set bus(nrr) [expr {$yn + 3.0}]
    set bus(nrep) [expr {$yn + 10.0}]
    set column(ncs) 107.185
    set column(nrr) 111.985
    set column(nrep) 114.0
    set column(ao) 118.0
    set column(gp) 119.5
    set column(va) 121.0
    set column(vb) 122.0
    set column(vref) 123.0
    for {set k 0} {$k <= 10} {incr k} {
        draw_via1 [ptat_strip n 3.94 8 $k] $bus([expr {$k % 2 ? "gp" : "ncs"}])
    }
    ptat_hwire m2 $bus(ncs) [ptat_strip n 3.94 8 0] $column(ncs)
    ptat_hwire m2 $bus(gp) [ptat_strip n 3.94 8 1] $column(gp)
    draw_via2 $column(ncs) $bus(ncs)
    draw_via2 $column(gp) $bus(gp)

    # mrep: gate to drain in metal1 under the row
    ptat_gatebar n 87.49 $yn $wn 8 4 b
    for {set k 0} {$k <= 4} {incr k} {
        set x [ptat_strip n 87.49 8 $k]
        if {$k % 2} {
            draw_rect m1 [expr {$x - 0.115}] [expr {$yn + 0.05}] [expr {$x + 0.115}] [expr {$yn + 0.5}]
            draw_via1 $x $bus(nrep)
        } else {
            draw_via1 $x $bus(nrr)
        }
    }
    ptat_hwire m2 $bus(nrr) [ptat_strip n 87.49 8 0] [ptat_strip n 87.49 8 4]
    ptat_hwire m2 $bus(nrep) [ptat_strip n 87.49 8 1] $column(nrep)
    draw_via2 $column(nrr) $bus(nrr)
    draw_via2 $column(nrep) $bus(nrep)

    # START-UP TRACKS
    # metal2, 0.6 um apart, over the start-up row
    set index 0
    foreach net {sleep nrep va su gp vb ao vref} {
        set track($net) [expr {$ytracks + 0.6 * $index}]
        incr index
    }

    # ao: mcs gates along the top, on to the right edge in metal2
    ptat_gatebar n 3.94 $yn $wn 8 10 t
    set yao [ptat_gatey n $yn $wn t]
    draw_via1 86.5 $yao
    ptat_hwire m2 $yao 86.5 [expr {$width - 0.16}]
    draw_via2 $column(ao) $yao
    ptat_vwire m3 $column(ao) $yao $track(ao) 0.4
    ptat_vwire m3 $column(nrep) $bus(nrep) $track(nrep) 0.4

    # SOURCE RESISTORS
    # 1.41/25.035 units: 19 for each of rsm, rsa, rsb and 23 for rsp (the ratio 1.2072 within
    # 0.3 %).  Row 1 holds runs of 9, 9, 9 and 11 units entered from the vdd line along its
    # bottom heads, row 2 runs of 10, 10, 10 and 12 that end at the bottom; the rows are each
    # other's turned image, so the four strings share their centroid.  Runs are joined on metal2
    # tracks in the gap between rows.
    set row1 [ptat_array xrs1 2.0 $yr1 sky130_fd_pr__res_high_po_1p41 1.41 $unit 44]
    set row2 [ptat_array xrs2 2.0 $yr2 sky130_fd_pr__res_high_po_1p41 1.41 $unit 44]
    set yvdd [ptat_heady $row1 b]
    set runs1 {b {3 11} p {12 22} a {31 23} m {40 32}}
    set runs2 {m {10 1} a {20 11} p {21 32} b {33 42}}
    set tracks [dict create m $ytrack0 a [expr {$ytrack0 + 0.5}] p [expr {$ytrack0 + 1.0}] b [expr {$ytrack0 + 1.5}]]
    foreach {net ends} $runs1 {
        lassign $ends first last
        ptat_run $row1 [ptat_seq $first $last] b
        draw_via1 [ptat_bar $row1 $first] $yvdd
        set exit1($net) [ptat_bar $row1 $last]
    }
    foreach {net ends} $runs2 {
        lassign $ends first last
        ptat_run $row2 [ptat_seq $first $last] b
        set entry [ptat_bar $row2 $first]
        set y [dict get $tracks $net]
        set top [expr {[ptat_heady $row1 t] + 0.9}]
        draw_rect m1 [expr {$exit1($net) - 0.15}] $top [expr {$exit1($net) + 0.15}] [expr {$y + 0.16}]
        draw_via1 $exit1($net) $y
        draw_rect m1 [expr {$entry - 0.15}] [expr {$y - 0.16}] [expr {$entry + 0.15}] [expr {[ptat_heady $row2 b] - 0.9}]
        draw_via1 $entry $y
        ptat_hwire m2 $y $exit1($net) $entry
        set source($net) [ptat_bar $row2 $last]
        draw_via1 $source($net) [ptat_heady $row2 b]
    }

    # dummies: left ones to the vdd edge, right ones down a metal1 strip to the vdd line
    foreach row [list $row1 $row2] last {2 0} {
        foreach side {t b} {
            set y [ptat_heady $row $side]
            draw_rect m1 0.3 [expr {$y - 1.0525}] [expr {[ptat_bar $row $last] + 0.655}] [expr {$y + 1.0525}]
        }
    }
    ptat_strap $row1 41 43 t
    ptat_strap $row1 41 43 b
    set x [expr {[ptat_bar $row1 43] + 0.655}]
    draw_rect m1 [expr {$x - 0.3}] [expr {$yvdd - 0.2}] $x [ptat_heady $row2 t]
    draw_via1 0.7 $yvdd
    draw_via1 [expr {$x - 0.16}] $yvdd
    ptat_hwire m2 $yvdd 0.7 [expr {$x - 0.16}] 0.4

    # R_Z, R_S AND R_REP
    # each string is entered and left at its bottom heads
    set rz [ptat_array xrz 88.0 $yr1 sky130_fd_pr__res_high_po_0p69 0.69 25.425 16]
    set rs [ptat_array xrs 106.84 $yr1 sky130_fd_pr__res_high_po_0p69 0.69 23.835 4]
    set rrep [ptat_array xrrep 111.64 $yr1 sky130_fd_pr__res_high_po_0p69 0.69 23.935 10]
    ptat_run $rz [ptat_seq 0 15] b
    ptat_run $rs [ptat_seq 0 3] b
    ptat_run $rrep [ptat_seq 0 9] b
    set yhead [ptat_heady $rz b]
    foreach array [list $rs $rrep] last {3 9} {
        set x [ptat_bar $array $last]
        draw_rect m1 [expr {$x - 0.295}] $ytap_n [expr {$x + 0.295}] [expr {$yhead - 0.9}]
    }
    foreach array [list $rs $rrep] net {ncs nrr} {
        ptat_stack [ptat_bar $array 0] $yhead
        ptat_vwire m3 [ptat_bar $array 0] $bus($net) $yhead 0.4
    }
    set x [ptat_bar $rz 15]
    draw_via1 $x $yhead
    ptat_vwire m2 $x $yao $yhead

    # C_C
    # nine 25.57 um units (3 x 3).  The generator joins the top plates of a column only, so
    # metal4 bars across the row gaps join the columns (between the units' bottom-plate pads),
    # and the lower one goes on to the right and down to R_Z's other end.  The bottom plates are
    # joined by one sheet of metal3, tied to the vss tap above the NMOS row in the column gaps,
    # where no via2 comes near a plate.
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 25.57 l 25.57 nx 3 ny 3 bconnect 0
    select cell xcc
    move to 2.3 3.7
    select cell xcc
    lassign [box values] mx1 my1 mx2 my2
    select clear
    draw_rect m3 $mx1 [expr {$my1 + 0.6}] $mx2 [expr {$my2 - 0.6}]
    foreach x {27.3 55.93} {
        ptat_stack [expr {$mx1 + $x}] $ytap_n
    }
    ptat_stack 86.6 $ytap_s
    set ynz [expr {$my1 + 27.17}]
    draw_rect m4 [expr {$mx1 + 12.725}] [expr {$ynz - 0.25}] 87.95 [expr {$ynz + 0.25}]
    set y [expr {$my1 + 54.34}]
    draw_rect m4 [expr {$mx1 + 12.725}] [expr {$y - 0.25}] [expr {$mx1 + 70.505}] [expr {$y + 0.25}]
    ptat_via3 87.75 $ynz
    set x [ptat_bar $rz 0]
    ptat_vwire m3 87.75 $yhead $ynz 0.4
    draw_rect m3 87.55 [expr {$yhead - 0.2}] [expr {$x + 0.2}] [expr {$yhead + 0.2}]
    ptat_stack $x $yhead

    # START-UP AND POWER-DOWN NMOS
    # One row of single-finger devices over a vss tap; vss sources go down to the tap and every
    # other strip or gate goes up a metal1 leg to its net's metal2 track.
    set smalls {
        xmoffva 85.6 0.42 4 vss va sleep
        xmoffvb 91.38 0.42 4 vss vb sleep
        xmoffr 97.16 0.42 4 vss vref sleep
        xmoffa 102.94 0.42 1 vss ao sleep
        xmoffsu 105.72 0.42 1 vss su sleep
        xmdet 108.5 8 1 vss su vb
        xmst 111.28 0.42 8 nrep gp su
        xmtie 121.06 0.42 1 nrep ao su
    }
    foreach {name x w l s d g} $smalls {
        ptat_place $name $x $ys $nfets w $w l $l nf 1 guard 0
        if {$s eq "vss"} {
            ptat_leg n $x $ys $w $l 0 l $ytap_s
        } else {
            lappend taps($s) [ptat_leg n $x $ys $w $l 0 l $track($s)]
        }
        lappend taps($d) [ptat_leg n $x $ys $w $l 1 r $track($d)]
        lappend taps($g) [ptat_gatestub n $x $ys $w $l $track($g)]
    }
    set column(sleep) 124.3
    set column(su) 110.5
    foreach net {sleep nrep va su gp vb ao vref} {
        foreach x $taps($net) {
            draw_via1 $x $track($net)
        }
        set xs [concat $taps($net) $column($net)]
        ptat_hwire m2 $track($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        if {$net ne "sleep"} {
            draw_via2 $column($net) $track($net)
        }
    }
    set column(vss) 116.0
    ptat_stack $column(vss) $ytap_s

    # START-UP AND POWER-DOWN PMOS
    # In the n-well's tongue: moffg on top, then the pull-up chain mpu1 to mpu3, mpu2 flipped so
    # that each drain meets the next source at the same end.
    set ymoffg [expr {$yp + 7.5}]
    ptat_place xmoffg 112.0 $ymoffg $pfets w 0.42 l 1 nf 1 guard 0
    ptat_leg p 112.0 $ymoffg 0.42 1 0 l $ytap_w
    set yrun [ptat_gatey p $ymoffg 0.42 t]
    set xgate [ptat_gatex p 112.0 1 0]
    draw_via1 $xgate $yrun
    ptat_hwire m2 $yrun $xgate 122.3
    ptat_vwire m2 122.3 $yrun [expr {$height - 0.16}]
    set xd [ptat_strip p 112.0 1 1]
    set yd [expr {$ymoffg + 0.71}]
    draw_via1 $xd $yd
    ptat_hwire m2 $yd $xd $column(gp)
    draw_via2 $column(gp) $yd

    set y1 [expr {$yp + 5.0}]
    set y2 [expr {$yp + 2.5}]
    set y3 $yp
    ptat_place xmpu1 88.3 $y1 $pfets w 0.42 l 20 nf 1 guard 0
    ptat_place xmpu2 88.3 $y2 $pfets w 0.42 l 20 nf 1 guard 0
    select cell xmpu2
    sideways
    move to 88.3 $y2
    select clear
    ptat_place xmpu3 88.3 $y3 $pfets w 0.42 l 20 nf 1 guard 0
    ptat_leg p 88.3 $y1 0.42 20 0 l $ytap_w
    ptat_leg p 88.3 $y1 0.42 20 1 r [expr {$yp + 3.1}]
    ptat_leg p 88.3 $y2 0.42 20 1 r [expr {$yp + 5.7}]
    ptat_leg p 88.3 $y2 0.42 20 0 l [expr {$yp + 0.6}]
    ptat_leg p 88.3 $y3 0.42 20 0 l [expr {$yp + 3.2}]
    set xgate [ptat_gatex p 88.3 20 0]
    set y [ptat_gatey p $y1 0.42 t]
    draw_via1 $xgate $y
    ptat_hwire m2 $y $xgate $column(sleep)
    ptat_vwire m2 $column(sleep) $track(sleep) [expr {$height - 0.16}]
    foreach ygate [list $y2 $y3] {
        set y [ptat_gatey p $ygate 0.42 t]
        draw_via1 $xgate $y
        ptat_hwire m2 $y $xgate $column(vss)
        draw_via2 $column(vss) $y
    }
    ptat_vwire m3 $column(vss) $ytap_s [ptat_gatey p $y2 0.42 t] 0.4
    set xd [ptat_strip p 88.3 20 1]
    set yd [expr {$y3 + 0.71}]
    draw_via1 $xd $yd
    ptat_hwire m2 $yd $xd $column(su)
    draw_via2 $column(su) $yd
    ptat_vwire m3 $column(su) $track(su) $yd 0.4

    # COPY ROW
    # 16/16 fingers, M A B P B A M with P (26.51/16, kp = 0.8284) alone at the centre, so all
    # four share one centroid; dummies of 16/1 at the ends.  Gates join along the bottom.
    set x 1.27
    set fingers {d m a b p b a m d}
    set sbus {m 2.0 a 3.8 b 5.6 p 7.4}
    set dbus {m 9.2 a 11.0 b 12.8 p 14.6}
    foreach net {m a b p} {
        set strips($net,s) {}
        set strips($net,d) {}
    }
    set index 0
    foreach finger $fingers {
        incr index
        if {$finger eq "d"} {
            ptat_place xdc$index $x $yc $pfet w 16 l 1 nf 1 guard 0
            ptat_dummy p $x $yc 16 [expr {$ytap_w - 0.24}]
            set x [expr {$x + 1.94}]
            continue
        }
        set w [expr {$finger eq "p" ? 26.51 : 16}]
        ptat_place xcopy$index $x $yc $pfet w $w l 16 nf 1 guard 0
        set sx [ptat_strip p $x 16 0]
        set dx [ptat_strip p $x 16 1]
        draw_via1 $sx [expr {$yc + [dict get $sbus $finger]}]
        draw_via1 $dx [expr {$yc + [dict get $dbus $finger]}]
        lappend strips($finger,s) $sx
        lappend strips($finger,d) $dx
        set x [expr {$x + 16.94}]
    }
    draw_rect m1 3.7 [expr {$yc + 0.065}] 121.3 [expr {$yc + 0.295}]
    ptat_stack $column(gp) [expr {$yc + 0.18}]

    # sources up metal2 over row 2 to a channel above the MIM, then metal3 to their buses
    set ychannel [expr {$yc + 1.0}]
    foreach net {m a b p} {
        set y [expr {$yc + [dict get $sbus $net]}]
        set xs1 [concat $strips($net,s) $source($net)]
        ptat_hwire m2 $y [tcl::mathfunc::min {*}$xs1] [tcl::mathfunc::max {*}$xs1]
        draw_via2 $source($net) $y
        ptat_vwire m3 $source($net) $ychannel $y 0.4
        draw_via2 $source($net) $ychannel
        ptat_vwire m2 $source($net) [ptat_heady $row2 b] $ychannel
    }

    # CASCODES
    # 64/4 as five fingers of 12.8/4 each, mmc and mac left of P, mbc and mpc right of it, over
    # the shorter copy fingers; dummies of 12.8/1 at the row's ends.  Sources on a metal2 bar
    # near the bottom, drains on their own bars above it.
    set xk {mmc 3.21 mac 26.0 mbc 72.5 mpc 95.5}
    set copy {mmc m mac a mbc b mpc p}
    set drain {mmc gp mac va mbc vb mpc vref}
    set ydrain {mmc 4.5 mac 6.5 mbc 8.5 mpc 10.5}
    set rise {mmc 14.0 mac 37.0 mbc 84.0 mpc 107.0}
    ptat_place xdk0 1.27 $yk $pfet w $wk l 1 nf 1 guard 0
    ptat_place xdk1 121.79 $yk $pfet w $wk l 1 nf 1 guard 0
    ptat_dummy p 1.27 $yk $wk [expr {$height - 1.6}]
    ptat_dummy p 121.79 $yk $wk [expr {$height - 1.6}]
    set ysrc [expr {$yk + 1.5}]
    foreach {name x} $xk {
        ptat_place x$name $x $yk $pfet w $wk l 4 nf 5 guard 0
        set yd [expr {$yk + [dict get $ydrain $name]}]
        foreach k {0 2 4} {
            draw_via1 [ptat_strip p $x 4 $k] $ysrc
        }
        foreach k {1 3 5} {
            draw_via1 [ptat_strip p $x 4 $k] $yd
        }
        ptat_hwire m2 $ysrc [ptat_strip p $x 4 0] [ptat_strip p $x 4 4]
        set xend [expr {[ptat_strip p $x 4 5] + 1.0}]
        ptat_hwire m2 $yd [ptat_strip p $x 4 1] [expr {$xend + 0.2}]
        draw_via2 $xend $yd
        set net [dict get $drain $name]
        ptat_hwire m3 $yd $xend $column($net) 0.4
        set bottom [expr {$net eq "gp" ? $bus(gp) : $track($net)}]
        ptat_vwire m3 $column($net) $bottom $yd 0.4

        # the copy's drain up to this cascode's source
        set c [dict get $copy $name]
        set xr [dict get $rise $name]
        set y [expr {$yc + [dict get $dbus $c]}]
        set xs1 [concat $strips($c,d) $xr]
        ptat_hwire m2 $y [tcl::mathfunc::min {*}$xs1] [tcl::mathfunc::max {*}$xs1]
        draw_via2 $xr $y
        draw_via2 $xr $ysrc
        ptat_vwire m3 $xr $y $ysrc 0.4

        # gates along the top
        ptat_gatebar p $x $yk $wk 4 5 t
    }
    set yvbc [ptat_gatey p $yk $wk t]
    foreach {x1 x2} {3.21 48.1 72.5 117.6} {
        draw_rect m1 [expr {$x1 + 0.49}] [expr {$yvbc - 0.115}] [expr {$x2 - 0.49}] [expr {$yvbc + 0.115}]
    }
    draw_via1 40.0 $yvbc
    draw_via1 80.0 $yvbc
    ptat_hwire m2 $yvbc 40.0 80.0
    ptat_vwire m2 40.0 $yvbc [expr {$height - 0.16}]

    # PORTS
    draw_pin vdd m1 0 [expr {$height - 1.6}] $width $height 1
    port use power
    draw_pin vss m1 0 0 $width 1.6 2
    port use ground
    draw_pin vbc m2 39.84 [expr {$height - 0.32}] 40.16 $height 3
    draw_pin ao m2 [expr {$width - 0.32}] [expr {$yao - 0.16}] $width [expr {$yao + 0.16}] 4
    # va and vb leave their columns below their tracks, so the three pins stand 4.5 um apart
    set index 5
    foreach net {va vb vref} drop {9.0 4.5 0.0} {
        set y [expr {$track(vref) - $drop}]
        ptat_vwire m3 $column($net) $y $track($net) 0.4
        ptat_hwire m3 $y $column($net) [expr {$width - 0.2}] 0.4
        draw_pin $net m3 [expr {$width - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}] $index
        incr index
    }
    draw_pin sleep m2 [expr {$column(sleep) - 0.16}] [expr {$height - 0.32}] [expr {$column(sleep) + 0.16}] $height 8
    draw_pin run m2 122.14 [expr {$height - 0.32}] 122.46 $height 9

    select clear
    box values 0 0 0 0
}

ptat_draw

# GDS
if {![info exists ptat_gds]} {
    set ptat_gds [file join [file dirname $ptat_dir] build layout bgr_ptat.gds]
}
file mkdir [file dirname $ptat_gds]
gds write $ptat_gds

units $ptat_units
snap $ptat_snap
if {![info exists ptat_no_quit]} {
    quit -noprompt
}
