namespace eval bgr_pnp {
    variable pitch 3.72
    variable unit 3.98
    variable device sky130_fd_pr__pnp_05v5_W0p68L0p68

    # Unit map, top row first: 1 = Q1 (e1), 2 = Q2 (vb), 3 = Q3 (e3), D = dummy.
    # Q2 and Q3 share the array's centre as their centroid, and Q1 surrounds them.
    variable map {
        D D D D D D D D D D D D D D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D 1 1 1 1 3 2 2 3 1 1 1 1 D
        D 1 1 1 1 3 3 3 3 1 1 1 1 D
        D 1 1 1 1 3 2 2 3 1 1 1 1 D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D 1 1 1 1 1 1 1 1 1 1 1 1 D
        D D D D D D D D D D D D D D
    }
    variable columns 14
    variable rows 11

    # Emitter pad (metal1) of a unit, from its corner
    variable pad {1.575 2.405}
    variable centre 1.99

    # e1 runs in metal2 through the pads of each row.  vb and e3 leave their pads by metal1 stubs
    # to metal2 tracks in the channel above the row (offset from the row's bottom), and each net's
    # tracks meet on a metal1 column in the gap left of the given column.  A net's port is the
    # track of the given row, drawn on to the right edge.
    variable channel {vb 3.00 e3 3.70}
    variable join {vb 9 e3 10}
    variable port_row {e1 9 vb 4 e3 5}

    proc area {x0 y0 x1 y1} {
        box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    }

    proc rect {layer x0 y0 x1 y1} {
        area $x0 $y0 $x1 $y1
        paint $layer
    }

    # via1 between a metal1 and a metal2 crossing, centred on (x, y)
    proc via {x y} {
        rect m1 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
        rect m2 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    # Band around the array between two offsets from its outline, inward positive
    proc frame {layer width height from to} {
        rect $layer $from $from $to [expr {$height - $from}]
        rect $layer [expr {$width - $to}] $from [expr {$width - $from}] [expr {$height - $from}]
        rect $layer $from $from [expr {$width - $from}] $to
        rect $layer $from [expr {$height - $to}] [expr {$width - $from}] [expr {$height - $from}]
    }

    proc kind {column row} {
        variable map
        variable columns
        variable rows
        return [lindex $map [expr {($rows - 1 - $row) * $columns + $column}]]
    }

    # x of the metal1 column in the gap left of a unit column
    proc gap {column} {
        variable pitch
        return [expr {$column * $pitch + 0.13}]
    }

    proc draw {} {
        variable pitch
        variable unit
        variable device
        variable columns
        variable rows
        variable pad
        variable centre
        variable channel
        variable join
        variable port_row

        # A second source starts from an empty cell, since gencell cannot reuse names
        if {[cellname list exists bgr_pnp] ne "0"} {
            cellname delete bgr_pnp
        }
        cellname create bgr_pnp
        load bgr_pnp
        set width [expr {($columns - 1) * $pitch + $unit}]
        set height [expr {($rows - 1) * $pitch + $unit}]
        lassign $pad pad0 pad1

        # UNITS
        foreach type {1 2 3 D} {
            set count($type) 0
        }
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set x [expr {$column * $pitch}]
                set y [expr {$row * $pitch}]
                set type [kind $column $row]
                set prefix [dict get {1 q1 2 q2 3 q3 D dummy} $type]
                set name [format %s_%02d $prefix [incr count($type)]]
                area $x $y $x $y
                magic::gencell sky130::$device $name nx 1 ny 1

                # Base ring strapped to the collector ring on each side in li.
                # A dummy's straps run on to its emitter.
                set reach [expr {$type eq "D" ? 1.70 : 1.10}]
                set s0 [expr {$centre - 0.17}]
                set s1 [expr {$centre + 0.17}]
                rect li [expr {$x + 0.50}] [expr {$y + $s0}] [expr {$x + $reach}] [expr {$y + $s1}]
                rect li [expr {$x + $unit - $reach}] [expr {$y + $s0}] [expr {$x + $unit - 0.50}] [expr {$y + $s1}]
                rect li [expr {$x + $s0}] [expr {$y + 0.50}] [expr {$x + $s1}] [expr {$y + $reach}]
                rect li [expr {$x + $s0}] [expr {$y + $unit - $reach}] [expr {$x + $s1}] [expr {$y + $unit - 0.50}]
            }
        }

        # EMITTERS
        set left [gap 1]
        set right [gap [expr {$columns - 1}]]
        set pins [dict create]
        set joined [dict create]
        for {set row 1} {$row < $rows - 1} {incr row} {
            set y [expr {$row * $pitch}]

            # e1 through the pads, from the left join to the right one
            set ye1 [expr {$y + $centre}]
            rect m2 [expr {$left - 0.20}] [expr {$ye1 - 0.25}] [expr {$right + 0.20}] [expr {$ye1 + 0.25}]
            via $left $ye1
            via $right $ye1
            if {$row == [dict get $port_row e1]} {
                rect m2 $right [expr {$ye1 - 0.25}] $width [expr {$ye1 + 0.25}]
                dict set pins e1 [list [expr {$ye1 - 0.25}] [expr {$ye1 + 0.25}]]
            }

            foreach net {e1 vb e3} wanted {1 2 3} {
                set first {}
                for {set column 1} {$column < $columns - 1} {incr column} {
                    if {[kind $column $row] ne $wanted} continue
                    set x [expr {$column * $pitch + $centre}]
                    if {$net eq "e1"} {
                        via $x $ye1
                        continue
                    }
                    set yt [expr {$y + [dict get $channel $net]}]
                    rect m1 [expr {$x - 0.20}] [expr {$y + $pad1 - 0.20}] [expr {$x + 0.20}] $yt
                    via $x $yt
                    if {$first eq ""} {
                        set first $x
                    }
                }
                if {$first eq ""} continue

                # the track runs to its net's join, or on to the right edge for the port
                set xj [gap [dict get $join $net]]
                set xend [expr {$row == [dict get $port_row $net] ? $width : $xj + 0.20}]
                rect m2 [expr {$first - 0.20}] [expr {$yt - 0.20}] $xend [expr {$yt + 0.20}]
                via $xj $yt
                dict lappend joined $net $yt
                if {$row == [dict get $port_row $net]} {
                    dict set pins $net [list [expr {$yt - 0.20}] [expr {$yt + 0.20}]]
                }
            }
        }

        # e1's joins run beside the outer active columns, over the collector rings
        set y0 [expr {$pitch + $centre - 0.20}]
        set y1 [expr {($rows - 2) * $pitch + $centre + 0.20}]
        rect m1 [expr {$left - 0.20}] $y0 [expr {$left + 0.20}] $y1
        rect m1 [expr {$right - 0.20}] $y0 [expr {$right + 0.20}] $y1
        dict for {net ys} $joined {
            set xj [gap [dict get $join $net]]
            rect m1 [expr {$xj - 0.20}] [expr {[tcl::mathfunc::min {*}$ys] - 0.20}] [expr {$xj + 0.20}] [expr {[tcl::mathfunc::max {*}$ys] + 0.20}]
        }

        # GUARD RING
        # The tap overlaps the outer units' collector rings, so the ring's li
        # and theirs are one piece.
        frame psubdiff $width $height -0.90 0.30
        frame li $width $height -0.90 0.30
        frame psubdiffcont $width $height -0.70 -0.40
        frame mcon $width $height -0.70 -0.40
        frame m1 $width $height -0.90 -0.20

        # PORTS
        set edge [expr {$width + 0.90}]
        set index 0
        foreach net {e1 vb e3} {
            lassign [dict get $pins $net] y0 y1
            rect m2 [expr {$width - 1.00}] $y0 $edge $y1
            area [expr {$edge - 0.50}] $y0 $edge $y1
            label $net e metal2
            port make [incr index]
        }
        area [expr {$width / 2 - 1.00}] -0.90 [expr {$width / 2 + 1.00}] -0.20
        label vss s metal1
        port make [incr index]
        port use ground

        select clear
        box values 0 0 0 0
    }
}

bgr_pnp::draw
