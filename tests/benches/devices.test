# devices.test -- tests of benches/devices.tcl, which maps the schematic device names in a deck's
# device lists onto the instances of the simulated netlist.
#
# tests/cases/devices holds a leaf's schematic, an extraction of it (fingers, a drain and source
# exchanged, a dummy, a continued line, upper case), and a stand-in header and netlist on which
# the command runs end to end.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]
set casedir [file join $::benchroot tests cases devices]
source [file join $::benchroot benches devices.tcl]

set leafSchematic [subckt_devices [readfile [file join $casedir spice leaf.spice]]]
set leafExtracted [subckt_devices [readfile [file join $casedir extracted.spice]]]

# MAPPING
test devices-fingers {a device drawn as two fingers, one with drain and source exchanged, maps to both; the dummy to neither} -body {
    devices_of $leafSchematic $leafExtracted leaf xma
} -result {x0 x1}

test devices-continued {a device on a continued line is found} -body {
    devices_of $leafSchematic $leafExtracted leaf xmac
} -result {x3}

test devices-schematic {on the schematic itself every name maps to itself} -body {
    list [devices_of $leafSchematic $leafSchematic leaf xma] [devices_of $leafSchematic $leafSchematic leaf xmoff]
} -result {xma xmoff}

test devices-twins {two schematic devices on the same terminals cannot be told apart: an error} -body {
    devices_of $leafSchematic $leafExtracted leaf xmt1
} -returnCodes error -match glob -result {*shares its terminals*}

test devices-missing {a device that the netlist lacks is an error, not an empty list} -body {
    set cut [dict create leaf [lrange [dict get $leafExtracted leaf] 0 3]]
    devices_of $leafSchematic $cut leaf xmoff
} -returnCodes error -match glob -result {*is not in the simulated netlist*}

test devices-unknown-name {a name that is not in the schematic is an error} -body {
    devices_of $leafSchematic $leafExtracted leaf xnone
} -returnCodes error -match glob -result {*no device xnone*}

test devices-unknown-cell {a subcircuit that the netlist lacks is an error} -body {
    devices_of $leafSchematic [dict create] leaf xma
} -returnCodes error -match glob -result {*no subcircuit leaf in the simulated netlist*}

# THE DECK
test devices-deck {lists are mapped, the header and netlist come first, relative includes become absolute} -body {
    set root $::benchroot
    set text [map_deck [readfile [file join $casedir count.sp]] $leafSchematic $leafExtracted \
        {xptat leaf} /h.sp /n.sp]
    set lines [split $text \n]
    list [lrange $lines 1 2] [expr {[lsearch -exact $lines ".include [file join $root spice bgr.spice]"] > 0}] \
        [lsearch -inline -regexp $lines {^set copies}] [lsearch -inline -regexp $lines {^set offs}]
} -result {{{.include /h.sp} {.include /n.sp}} 1 {set copies = ( xptat.x0 xptat.x1 xptat.x3 )} {set offs = ( xptat.x4 )}}

test devices-deck-unknown-instance {a list entry whose instance is not in the top level is an error} -body {
    map_deck "* t\nset a = ( xnone.xma )\n" $leafSchematic $leafExtracted {xptat leaf} /h.sp /n.sp
} -returnCodes error -match glob -result {*unknown device xnone.xma*}

# END TO END
# Runs the command from a fresh root holding the case's spice/, as signoff runs it.
proc devices_bench {deck {unset {}}} {
    set root [file join [temporaryDirectory] devicesroot]
    file delete -force $root
    file mkdir [file join $root spice] [file join $root run]
    foreach f [glob [file join $::casedir spice *.spice]] {
        file copy $f [file join $root spice]
    }
    set saved {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_HEADER) [file join $::casedir header.sp]
    set ::env(SIGNOFF_NETLIST) [file join $::casedir netlist.sp]
    set ::env(SIGNOFF_DIR) [file join $root run]
    foreach name $unset {
        unset ::env($name)
    }
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $::benchroot benches devices.tcl] [file join $::casedir $deck] \
        << "" 2>@1} out]
    cd $here
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } elseif {[info exists ::env($name)]} {
            unset ::env($name)
        }
    }
    list $status $out
}

test devices-run {the command prints the deck's figures with every list mapped: three copies of 96 um, one off device} -body {
    devices_bench count.sp
} -match regexp -result {^0 {copies = 3\ncopy_width_um = 9\.6[eE]-0?5\noffs = 1}$}

test devices-run-broken {a deck that ngspice cannot run fails the bench} -body {
    lassign [devices_bench broken.sp] status out
    list $status [string match "*broken*" $out]
} -result {1 1}

test devices-run-unset {a missing SIGNOFF_NETLIST fails the bench} -body {
    lassign [devices_bench count.sp SIGNOFF_NETLIST] status out
    list $status [string match "*SIGNOFF_NETLIST is not set*" $out]
} -result {1 1}

removeDirectory devicesroot

cleanupTests
