# stab.test -- tests of the loop-gain measurement in benches/stab.sp.
#
# The bench's .control section, as committed, is run by ngspice (deck.tcl) on known ideal loops
# (tests/cases/stab/known_loops.sp) that use the bench's node and probe names.  The expected
# phase margins are computed here in closed form from the loops' two poles, never by the bench.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

# The bench's measurement on the known loops with the given .param overrides.
proc measure {params} {
    run_control stab {tests/cases/stab/known_loops.sp} $params
}

# Phase margin of T = a0/((1 + j f/f1)(1 + j f/f2)), closed form: |T| = 1 solves a quadratic
# in x = f^2, and the margin is 180 - atan(f/f1) - atan(f/f2) in degrees.
proc pm_exact {a0 f1 f2} {
    set b [expr {$f1*$f1 + $f2*$f2}]
    set c [expr {(1.0 - $a0*$a0) * $f1*$f1 * $f2*$f2}]
    set x [expr {(-$b + sqrt($b*$b - 4.0*$c)) / 2.0}]
    set f [expr {sqrt($x)}]
    set pi [expr {acos(-1)}]
    return [expr {180.0 - (atan($f/$f1) + atan($f/$f2)) * 180.0/$pi}]
}

test stab-known-1 {both loops' margins match the closed form (84.4 and 70.7 deg)} -body {
    set r [measure "a0p=1000 f1p=10 f2p=100k a0c=300 f1c=50 f2c=40k"]
    list [near [dict get $r pm_ptat_deg] [pm_exact 1000 10 100e3] 0.3] \
         [near [dict get $r pm_ctat_deg] [pm_exact 300 50 40e3] 0.3] [dict get $r errors]
} -result {1 1 0}

test stab-known-swapped {the same loops in the other order: each margin follows its own loop} -body {
    set r [measure "a0p=300 f1p=50 f2p=40k a0c=1000 f1c=10 f2c=100k"]
    list [near [dict get $r pm_ptat_deg] [pm_exact 300 50 40e3] 0.3] \
         [near [dict get $r pm_ctat_deg] [pm_exact 1000 10 100e3] 0.3]
} -result {1 1}

test stab-known-low-margin {a second pole near the crossing: a small margin, not its complement} -body {
    set r [measure "a0p=1000 f1p=10 f2p=8k a0c=1000 f1c=10 f2c=2k"]
    set e1 [pm_exact 1000 10 8e3]
    set e2 [pm_exact 1000 10 2e3]
    list [expr {$e2 < 30}] [near [dict get $r pm_ptat_deg] $e1 0.5] [near [dict get $r pm_ctat_deg] $e2 0.5]
} -result {1 1 1}

test stab-dc-gain {the printed DC loop gain is 20 log10(a0)} -body {
    set r [measure "a0p=1000 f1p=10 f2p=100k a0c=300 f1c=50 f2c=40k"]
    list [near [dict get $r dc_gain_ptat_db] 60.0 0.1] [near [dict get $r dc_gain_ctat_db] [expr {20*log10(300)}] 0.1]
} -result {1 1}

test stab-positive-feedback {a loop with positive feedback at DC prints no passing margin} -body {
    set r [measure "a0p=-1000 f1p=10 f2p=100k a0c=300 f1c=50 f2c=40k"]
    expr {![dict exists $r pm_ptat_deg] || [dict get $r pm_ptat_deg] < 45}
} -result 1

test stab-no-crossing {a loop gain that never reaches 1 gives no margin and an error} -body {
    set r [measure "a0p=0.5 f1p=10 f2p=100k a0c=300 f1c=50 f2c=40k"]
    list [dict exists $r pm_ptat_deg] [expr {[dict get $r errors] > 0}]
} -result {0 1}

test stab-no-crossing-ctat {the second loop failing to cross keeps nothing of the first loop's figures} -body {
    set r [measure "a0p=1000 f1p=10 f2p=100k a0c=0.5 f1c=50 f2c=40k"]
    list [near [dict get $r pm_ptat_deg] [pm_exact 1000 10 100e3] 0.3] [dict exists $r pm_ctat_deg] \
         [expr {[dict get $r errors] > 0}]
} -result {1 0 1}

cleanupTests
