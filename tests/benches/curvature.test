# curvature.test -- tests of the bow and box-TC measurements in benches/curvature.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on a Vref that is a known
# quadratic in temperature (tests/cases/curvature).  The bow and the box TC are written here in
# closed form on the bench's grid, -40 to 125 C in 5 C steps, which holds 25 and 30 C but not 27 C.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

proc curvature {params {dut tests/cases/curvature/dut.sp}} {
    set r [run_control curvature [list tests/cases/curvature/bowed.sp \
        tests/cases/curvature/known_curvature.sp $dut] $params]
    set out {}
    foreach k {bow_mv box_ppm errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

test curvature-bow-down {c < 0, bowed up: 6800*|c| above the chord, nothing below} -body {
    lassign [curvature "c=-1e-7"] bow box err
    list [near $bow 0.680 0.001] $err
} -result {1 0}

test curvature-bow-up {c > 0, bowed down: the same bow, from below the chord} -body {
    lassign [curvature "c=1e-7"] bow box err
    list [near $bow 0.680 0.001] $err
} -result {1 0}

test curvature-bow-line {a straight line has no bow, whatever its slope} -body {
    lassign [curvature "a=10u"] bow box err
    list [near $bow 0 1e-6] $err
} -result {1 0}

test curvature-box-line {box TC of a line: the slope over V(27)} -body {
    set out {}
    foreach {p expected} {"a=10u" 10.0 "a=-10u" 10.0 "v0=1.25 a=10u" 8.0} {
        lassign [curvature $p] bow box err
        lappend out [near $box $expected 0.001] $err
    }
    return $out
} -result {1 0 1 0 1 0}

# Vmax at 25 C (c*4 below v0), Vmin at 125 C (c*98^2 below v0).
test curvature-box-quadratic {box TC of c < 0: Vmax at 25 C, Vmin at 125 C} -body {
    lassign [curvature "c=-1e-7"] bow box err
    list [near $box [expr {1e6*1e-7*(98*98 - 4)/165.0}] 0.001] $err
} -result {1 0}

# V - v0 = 5u*x - 0.1u*x^2 with x = T - 27: the largest at 50 C (x = 23), the least at -40 C (x = -67).
test curvature-box-tilted {a tilted bow: the box spans 50 C to -40 C, and the bow is unchanged} -body {
    lassign [curvature "a=5u c=-1e-7"] bow box err
    set vmax [expr {5e-6*23 - 1e-7*23*23}]
    set vmin [expr {5e-6*-67 - 1e-7*67*67}]
    list [near $bow 0.680 0.001] [near $box [expr {1e6*($vmax - $vmin)/165.0}] 0.001] $err
} -result {1 1 0}

test curvature-no-vref {no vref node: no figure without an error} -body {
    lassign [curvature "c=1e-7" tests/cases/curvature/dut_novref.sp] bow box err
    list [expr {$bow eq "none" || $err > 0}] [expr {$box eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1 1}

cleanupTests
