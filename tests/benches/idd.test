# idd.test -- tests of the supply-current measurements in benches/idd.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on two known current loads
# on the bench's two supplies (tests/cases/idd).  Each load is a pulse train whose average over the
# bench's window, 380 to 400 us (five whole periods), is written here from its parameters.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

proc idd {params {cases {tests/cases/idd/load.sp tests/cases/idd/known_idd.sp tests/cases/idd/floating.sp}}} {
    set r [run_control idd $cases $params]
    set out {}
    foreach k {idd_ua idd_float_ua errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

test idd-dc {steady draws of 10 and 3 uA: each supply's own, as a positive current} -body {
    lassign [idd ""] driven open err
    list [near $driven 10 0.01] [near $open 3 0.01] $err
} -result {1 1 0}

test idd-dc-swapped {the same draws on the other supplies} -body {
    lassign [idd "dlow=3u dhigh=3u flow=10u fhigh=10u"] driven open err
    list [near $driven 3 0.01] [near $open 10 0.01] $err
} -result {1 1 0}

test idd-pulsed {5 uA with 25 uA for a quarter of each period: an average of 10 uA, not the peak or the base} -body {
    lassign [idd "dlow=5u dhigh=25u"] driven open err
    list [near $driven 10 0.01] [near $open 3 0.01] $err
} -result {1 1 0}

test idd-pulsed-open {5 uA with 25 uA for half of each period on the open-pin supply: 15 uA} -body {
    lassign [idd "flow=5u fhigh=25u fwidth=1.9u"] driven open err
    list [near $driven 10 0.01] [near $open 15 0.01] $err
} -result {1 1 0}

test idd-window {bursts of 100 and 50 uA that end 20 us before the window are not counted} -body {
    lassign [idd "dburst=100u fburst=50u"] driven open err
    list [near $driven 10 0.01] [near $open 3 0.01] $err
} -result {1 1 0}

test idd-no-open-supply {no second macro: no idd_float_ua without an error} -body {
    lassign [idd "" {tests/cases/idd/load.sp tests/cases/idd/known_idd.sp}] driven open err
    list [expr {$open eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1}

cleanupTests
