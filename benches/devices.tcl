#!/usr/bin/env tclsh
# Runs a plain deck whose .control section names devices of the macro's leaves by their schematic
# names, in lists such as `set copies = ( xptat.xma xctat.xmd )`.  An extracted leaf has its devices
# renumbered and split into fingers, so every name in such a list is replaced by the instances of
# the simulated netlist that have the schematic device's model and terminals.

set root [pwd]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

proc readfile {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# SPICE lines of a netlist text, continuation lines joined, comments dropped, in lower case
proc spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# subcircuit name -> list of its instance lines (x...), each as {name nodes model}
proc subckt_devices {text} {
    set result [dict create]
    set current ""
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set result $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current eq ""} {
                    continue
                }
                set nodes {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict lappend result $current [list [lindex $words 0] $nodes $model]
            }
        }
    }
    return $result
}

# a MOS's terminals as a key in which drain and source may be exchanged
proc terminal_key {model nodes} {
    lassign $nodes d g s b
    if {[llength $nodes] != 4} {
        return [list $model {*}$nodes]
    }
    return [list $model $g $b {*}[lsort [list $d $s]]]
}

# the simulated netlist's instances that stand for schematic device DEVICE of subcircuit CELL
proc devices_of {schematic netlist cell device} {
    if {![dict exists $schematic $cell]} {
        error "no subcircuit $cell in the schematic"
    }
    set key ""
    set twins 0
    foreach entry [dict get $schematic $cell] {
        lassign $entry name nodes model
        if {$name eq $device} {
            set key [terminal_key $model $nodes]
        }
    }
    if {$key eq ""} {
        error "no device $device in the schematic of $cell"
    }
    foreach entry [dict get $schematic $cell] {
        lassign $entry name nodes model
        if {[terminal_key $model $nodes] eq $key} {
            incr twins
        }
    }
    if {$twins > 1} {
        error "$device of $cell shares its terminals with another device"
    }
    if {![dict exists $netlist $cell]} {
        error "no subcircuit $cell in the simulated netlist"
    }
    set found {}
    foreach entry [dict get $netlist $cell] {
        lassign $entry name nodes model
        if {[terminal_key $model $nodes] eq $key} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        error "$device of $cell ([join $key { }]) is not in the simulated netlist"
    }
    return $found
}

# the deck with every device list mapped, the models and cells included, and paths made absolute
proc map_deck {deck schematic netlist instances header cells} {
    set out {}
    set lines [split $deck \n]
    lappend out [lindex $lines 0] ".include $header" ".include $cells"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line - path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $::root $path]"
        } elseif {[regexp {^(\s*set\s+\w+\s*=\s*\()(.*)(\)\s*)$} $line - head body tail]} {
            set names {}
            foreach item [string tolower $body] {
                if {![regexp {^(\w+)\.(\w+)$} $item - instance device]
                        || ![dict exists $instances $instance]} {
                    error "unknown device $item in a device list"
                }
                foreach name [devices_of $schematic $netlist [dict get $instances $instance] $device] {
                    lappend names $instance.$name
                }
            }
            set line "$head [join $names] $tail"
        }
        lappend out $line
    }
    return [join $out \n]
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "devices.tcl"} {
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($v)]} {
            puts stderr "devices: $v is not set"
            exit 1
        }
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/devices.tcl benches/DECK.sp"
        exit 1
    }
    set deckpath [lindex $argv 0]
    set bench [file rootname [file tail $deckpath]]

    # the leaves' schematics, and the top level's instance of each
    set schematic [dict create]
    foreach path [glob [file join $root spice *.spice]] {
        set schematic [dict merge $schematic [subckt_devices [readfile $path]]]
    }
    set instances [dict create]
    foreach entry [dict get [subckt_devices [readfile [file join $root spice bgr.spice]]] bgr] {
        lassign $entry name nodes model
        dict set instances $name $model
    }
    set netlist [subckt_devices [readfile $::env(SIGNOFF_NETLIST)]]

    if {[catch {map_deck [readfile $deckpath] $schematic $netlist $instances \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)} text]} {
        puts stderr "$bench: $text"
        exit 1
    }
    set deck [file join $::env(SIGNOFF_DIR) $bench.sp]
    set f [open $deck w]
    puts $f $text
    close $f
    foreach line [split [ngspice_run $bench $deck] \n] {
        if {[regexp {^\w+ = \S+$} $line]} {
            puts $line
        }
    }
}
