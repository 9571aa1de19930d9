#!/usr/bin/env tclsh
# c0 = (R3 + one switch Ron)/R_LSB = (888 + 0.2) kOhm / 1 kOhm: a resistor ratio, the same at every corner
set C0 888
set root [pwd]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} {
        puts stderr "trim bench: $v is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)

# Write a deck around a .control body and run ngspice on it; return its output.
proc simulate {name control} {
    global root dir
    set deck [file join $dir $name.sp]
    set f [open $deck w]
    puts $f "* trim bench: $name"
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f ".include $root/spice/bgr.spice"
    puts $f ".include $root/benches/trim_drv.inc"
    puts $f "vdd vdd 0 {vdd}"
    puts $f "xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr"
    puts $f "xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0"
    puts $f "cload vref 0 10p"
    puts $f ".control"
    puts $f $control
    puts $f ".endc"
    puts $f ".end"
    close $f
    return [ngspice_run "trim bench" $deck]
}

# 1. readings at codes 0 and 255
# print honours numdgt, echo of $& keeps six digits (10 uV at 1 V)
set ctl "set numdgt=12\n"
foreach code {0 255} {
    append ctl "alterparam trim_drv code=$code\nreset\n"
    foreach t {-40 27 125} {
        append ctl "set temp=$t\nop\necho \"reading $code $t\"\nprint v(vref)\n"
    }
}
set out [simulate readings $ctl]
set readings [file join $dir readings.txt]
set f [open $readings w]
puts $f "# code temp_C vref_V, from readings.sp"
set n 0
foreach {- code t v} [regexp -all -inline -line {^reading (\S+) (\S+)\nv\(vref\) = (\S+)$} $out] {
    puts $f "$code $t $v"
    incr n
}
close $f
if {$n != 6} {
    puts stderr "trim bench: $n of 6 readings came back"
    exit 1
}

# 2. the production procedure, as a separate program
if {[catch {exec tclsh [file join $root trim trim.tcl] -c0 $C0 $readings 2>@1} res]} {
    puts stderr "trim bench: the procedure found no code: $res"
    exit 1
}
if {![regexp -line {^code = (\d+)$} $res - code]} {
    puts stderr "trim bench: unread answer from the procedure: $res"
    exit 1
}
puts "trim_code = $code"

# 3. the chosen code over temperature
set ctl "set numdgt=12\nalterparam trim_drv code=$code\nreset\nset temp=27\nop\nlet v27 = v(vref)\nprint v27\n"
append ctl "dc temp -40 125 5\nlet vmax = vecmax(v(vref))\nlet vmin = vecmin(v(vref))\n"
append ctl "let npts = length(v(vref))\nprint vmax vmin npts\n"
set out [simulate sweep $ctl]
foreach k {v27 vmax vmin npts} {
    if {![regexp -line "^$k = (\\S+)\$" $out - val] || ![string is double -strict $val]} {
        puts stderr "trim bench: no $k in sweep.log"
        exit 1
    }
    set $k $val
}
if {$npts != 34} {
    puts stderr "trim bench: the sweep has $npts points, not 34"
    exit 1
}
puts "tc_box_ppm = [expr {1e6 * ($vmax - $vmin) / ($v27 * 165.0)}]"
