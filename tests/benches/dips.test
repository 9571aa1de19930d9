# dips.test -- tests of the recovery measurements in benches/dips.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on a piecewise-linear Vref
# with the bench's node name (tests/cases/dips), whose band crossings are at known times.  The
# supply is back at 32 us and each run ends at 182 us, so a time is counted from 32 us and a wave
# that never recovers prints 150.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

# Every value printed under NAME, in the order of the runs
proc printed {name} {
    set values {}
    foreach {- v} [regexp -all -inline -line "^$name = (\\S+)\$" $::controllog] {
        lappend values $v
    }
    return $values
}

# The bench on the known wave: {vref_dc_v t_recover_us end_err_pct vref_peak_v errors}, the middle
# three as lists of the four runs; a figure not printed reads "none" or an empty list.
proc dips {params {dut tests/cases/dips/dut.sp}} {
    set r [run_control dips [list tests/cases/dips/known_dips.sp $dut] $params]
    set dc [expr {[dict exists $r vref_dc_v] ? [dict get $r vref_dc_v] : "none"}]
    return [list $dc [printed t_recover_us] [printed end_err_pct] [printed vref_peak_v] [dict get $r errors]]
}

proc allnear {values expected tol} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach v $values e $expected {
        if {![near $v $e $tol]} {
            return 0
        }
    }
    return 1
}

# RECOVERY (running point vf = 1 V; 0 V from 12 to 32 us, then a line to 1 V at tc = 82, 72, 62
# and 52 us for the four levels, within 1 % from 0.99 of the way)
test dips-levels {each level runs with its own dip: 49.5, 39.6, 29.7 and 19.8 us} -body {
    lassign [dips ""] dc tr end peak err
    list [near $dc 1.0 1e-6] [allnear $tr {49.5 39.6 29.7 19.8} 0.05] [allnear $end {0 0 0 0} 1e-4] $err
} -result {1 1 1 0}

test dips-level-names {the per-level figures carry the same times} -body {
    dips ""
    list [allnear [concat [printed t_recover_dip0_us] [printed t_recover_dip4_us] \
        [printed t_recover_dip8_us] [printed t_recover_dip12_us]] {49.5 39.6 29.7 19.8} 0.05]
} -result {1}

test dips-overshoot {a 5 % overshoot at tc falling to 1 V 10 us later: the last entry into the band} -body {
    lassign [dips "vc=1.05"] dc tr end peak err
    list [allnear $tr {58 48 38 28} 0.05] [allnear $peak {1.05 1.05 1.05 1.05} 1e-6] $err
} -result {1 1 0}

test dips-never {Vref ending 10 % low never recovers: 150 us, and the end error is 10 %} -body {
    lassign [dips "vc=0.9 vd=0.9"] dc tr end peak err
    list $tr [allnear $end {10 10 10 10} 0.01] $err
} -result {{150 150 150 150} 1 0}

test dips-relative {a 1.2 V point, ending 0.5 % high: errors relative to it, in the band from 1.188 V} -body {
    lassign [dips "vf=1.2 vc=1.206 vd=1.206"] dc tr end peak err
    set expected {}
    foreach tc {82 72 62 52} {
        lappend expected [expr {($tc - 32.0)*1.188/1.206}]
    }
    list [near $dc 1.2 1e-6] [allnear $tr $expected 0.05] [allnear $end {0.5 0.5 0.5 0.5} 0.001] $err
} -result {1 1 1 0}

test dips-held {a Vref that never leaves the band recovers in 0 us} -body {
    lassign [dips "va=0.995"] dc tr end peak err
    list [allnear $tr {0 0 0 0} 1e-6] $err
} -result {1 0}

test dips-before-return {Vref back in the band at 29.9 us, before the supply's return: 0 us, not negative} -body {
    lassign [dips "th=20u tc0=30u tslope=0"] dc tr end peak err
    list [allnear $tr {0 0 0 0} 1e-6] $err
} -result {1 0}

# MISSING INPUTS
test dips-no-vref {no vref node: no Vref figure without an error} -body {
    lassign [dips "" tests/cases/dips/dut_novref.sp] dc tr end peak err
    list [expr {$dc eq "none" || $err > 0}] [expr {$tr eq "" || $err > 0}] [expr {$err > 0}]
} -result {1 1 1}

cleanupTests
