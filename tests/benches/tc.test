# tc.test -- tests of the TC measurements in benches/codes.sp and benches/bracket.sp.
#
# Each bench's .control section, as committed, runs in ngspice (deck.tcl) on a Vref whose end-point
# TC is known at every code (tests/cases/tc/known_tc.sp, driven as each bench drives the pins): TC(code) = a + b*code + d*(code >= 128).
# Expected figures are written here from a, b and d, never taken from the benches.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

proc codes {p} {
    set r [run_control codes {tests/cases/tc/pins_direct.sp tests/cases/tc/known_tc.sp} $p]
    list [dict get $r tc_step_max_ppm] [dict get $r tc_step_min_ppm] [dict get $r tc_step_min_code] [dict get $r errors]
}

test codes-dip {a dip at 127 -> 128 on a rising TC: min step b + d there, max step b} -body {
    lassign [codes "a=-200 b=1.6 d=-1.8"] mx mn at err
    list [near $mx 1.6 0.002] [near $mn -0.2 0.002] $at $err
} -result {1 1 128 0}

test codes-dip-falling {the same dip on a falling TC: steps are signed along code 0 -> 255} -body {
    lassign [codes "a=200 b=-1.6 d=1.8"] mx mn at err
    list [near $mx 1.6 0.002] [near $mn -0.2 0.002] $at $err
} -result {1 1 128 0}

test codes-jump {a jump of b + d at 128: it is the largest step; the smallest is b} -body {
    lassign [codes "a=-200 b=1.6 d=1.0"] mx mn at err
    list [near $mx 2.6 0.002] [near $mn 1.6 0.002] $err
} -result {1 1 0}

proc bracket {p} {
    set r [run_control bracket {benches/trim_drv.inc tests/cases/tc/pins_drv.sp tests/cases/tc/known_tc.sp} $p]
    list [dict get $r tc0_ppm] [dict get $r tc255_ppm] [dict get $r bracket_ppm] [dict get $r errors]
}

test bracket-code0-smaller {opposite signs, |TC0| the smaller: bracket = |TC0|} -body {
    lassign [bracket "a=-200 b=1.6 d=0"] t0 t255 br err
    list [near $t0 -200 0.002] [near $t255 208 0.002] [near $br 200 0.002] $err
} -result {1 1 1 0}

test bracket-code255-smaller {opposite signs, |TC255| the smaller: bracket = |TC255|} -body {
    lassign [bracket "a=-300 b=1.6 d=0"] t0 t255 br err
    list [near $t255 108 0.002] [near $br 108 0.002] $err
} -result {1 1 0}

test bracket-both-positive {one sign (both positive): bracket = minus the smaller} -body {
    lassign [bracket "a=10 b=1.6 d=0"] t0 t255 br err
    list [near $br -10 0.002] $err
} -result {1 0}

test bracket-both-negative {one sign (both negative, falling): bracket = minus the smaller} -body {
    lassign [bracket "a=-10 b=-1.6 d=0"] t0 t255 br err
    list [near $br -10 0.002] $err
} -result {1 0}

cleanupTests
