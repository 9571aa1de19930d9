namespace eval bgr_pnp {
    variable pitch 6.44
    variable unit 6.70

    # Unit map, top row first: 1 = Q1 (e1), 2 = Q2 (vb), 3 = Q3 (e3), D = dummy
    variable map {
        D D D D D D D D D
        D 1 1 1 D 1 1 1 D
        D 1 1 1 2 1 1 1 D
        D 1 1 1 3 1 1 1 D
        D 1 1 1 D 1 1 1 D
        D D D D D D D D D
    }
    variable columns 9
    variable rows 6

    # Emitter tracks in metal2: row, then net, bottom and top within the unit
    variable tracks {
        1 {e1 2.85 3.85}
        2 {e1 3.80 4.70  e3 2.00 2.90}
        3 {e1 2.00 2.90  vb 3.80 4.70}
        4 {e1 2.85 3.85}
    }

    proc area {x0 y0 x1 y1} {
        box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    }

    proc rect {layer x0 y0 x1 y1} {
        area $x0 $y0 $x1 $y1
        paint $layer
    }

    # Cuts kept 0.1 um inside the metal they join
    proc via {x0 y0 x1 y1} {
        rect via1 [expr {$x0 + 0.10}] [expr {$y0 + 0.10}] [expr {$x1 - 0.10}] [expr {$y1 - 0.10}]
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

    proc draw {} {
        variable pitch
        variable unit
        variable columns
        variable rows
        variable tracks

        # A second source starts from an empty cell, since gencell cannot reuse names
        if {[cellname list exists bgr_pnp] ne "0"} {
            cellname delete bgr_pnp
        }
        cellname create bgr_pnp
        load bgr_pnp
        set width [expr {($columns - 1) * $pitch + $unit}]
        set height [expr {($rows - 1) * $pitch + $unit}]

        # UNITS
        set count(1) 0
        set count(D) 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set x [expr {$column * $pitch}]
                set y [expr {$row * $pitch}]
                set type [kind $column $row]
                switch $type {
                    1 {set name [format q1_%02d [incr count(1)]]}
                    2 {set name q2}
                    3 {set name q3}
                    D {set name [format dummy_%02d [incr count(D)]]}
                }
                area $x $y $x $y
                magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1

                # Base ring strapped to the collector ring on each side in li.
                # A dummy's straps run on to its emitter.
                set reach [expr {$type eq "D" ? 1.90 : 1.10}]
                rect li [expr {$x + 0.50}] [expr {$y + 3.00}] [expr {$x + $reach}] [expr {$y + 3.70}]
                rect li [expr {$x + $unit - $reach}] [expr {$y + 3.00}] [expr {$x + $unit - 0.50}] [expr {$y + 3.70}]
                rect li [expr {$x + 3.00}] [expr {$y + 0.50}] [expr {$x + 3.70}] [expr {$y + $reach}]
                rect li [expr {$x + 3.00}] [expr {$y + $unit - $reach}] [expr {$x + 3.70}] [expr {$y + $unit - 0.50}]
            }
        }

        # EMITTER TRACKS
        # e1 joins run in metal1 in the gaps beside the outer active columns
        set left0 [expr {$pitch - 0.37}]
        set left1 [expr {$pitch + 0.63}]
        set right0 [expr {($columns - 2) * $pitch + $left0}]
        set right1 [expr {($columns - 2) * $pitch + $left1}]
        set pins [dict create]
        dict for {row entries} $tracks {
            set y [expr {$row * $pitch}]
            foreach {net bottom top} $entries {
                set y0 [expr {$y + $bottom}]
                set y1 [expr {$y + $top}]
                set wanted [dict get {e1 1 vb 2 e3 3} $net]
                if {$net eq "e1"} {
                    rect m2 $left0 $y0 $right1 $y1
                    via $left0 $y0 $left1 $y1
                    via $right0 $y0 $right1 $y1
                    if {$row == $rows - 2} {
                        rect m2 $right1 $y0 $width $y1
                        dict set pins e1 [list $y0 $y1]
                    }
                }
                for {set column 0} {$column < $columns} {incr column} {
                    if {[kind $column $row] ne $wanted} continue
                    set x [expr {$column * $pitch}]
                    if {$net ne "e1"} {
                        rect m2 [expr {$x + 2.00}] $y0 $width $y1
                        dict set pins $net [list $y0 $y1]
                    }
                    via [expr {$x + 2.00}] $y0 [expr {$x + 4.70}] $y1
                }
            }
        }
        set y0 [expr {$pitch + 2.85}]
        set y1 [expr {($rows - 2) * $pitch + 3.85}]
        rect m1 $left0 $y0 $left1 $y1
        rect m1 $right0 $y0 $right1 $y1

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
