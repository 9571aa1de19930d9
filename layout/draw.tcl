# Drawing helpers shared by the core's layout scripts, in microns.

proc draw_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# wires of a given width centred on a line
proc draw_hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    draw_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc draw_vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    draw_rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via1 with 0.32 um pads
proc draw_via1 {x y} {
    draw_rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw_rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with a 0.38 um pad on metal2 and pad3 on metal3
proc draw_via2 {x y {pad3 0.4}} {
    set h [expr {$pad3 / 2.0}]
    draw_rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    draw_rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    draw_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# a port label on a metal rectangle
proc draw_pin {name layer x1 y1 x2 y2 index} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# moves an instance's bounding box's lower-left to (x, y); returns the bounding box
proc draw_move {name x y} {
    select cell $name
    move to [format %.3f $x] [format %.3f $y]
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# an instance of cell, turned clockwise by angle, placed as by draw_move
proc draw_place {cell name x y {angle 0}} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    if {$angle != 0} {
        select cell $name
        clockwise $angle
    }
    return [draw_move $name $x $y]
}

# a subcell's port rectangle (instance/port) in the edit cell's coordinates.  findlabel leaves
# the box where it was when the label is missing, so the box is cleared first.
proc draw_find {name} {
    box values 0 0 0 0
    findlabel $name
    set pin [box values]
    if {$pin eq {0 0 0 0}} {
        error "no port $name"
    }
    return $pin
}
