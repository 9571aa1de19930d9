# array.test -- tests of the dV_EB measurement in benches/array.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on two ideal junctions of
# known area and emission coefficient in place of the pnp array, and two ideal unit junctions V_T*ln 24
# apart in place of the kit's reference pair (tests/cases/array), driven as the bench drives the core.
# At equal currents dV_EB = nd*(kT/q)*ln(m1/m2), written here at 27 C.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

proc array_bench {params {dut tests/cases/array/dut.sp}} {
    set r [run_control array [list tests/cases/array/junctions.sp tests/cases/array/known_array.sp $dut] $params]
    set out {}
    foreach k {dveb_mv dveb_ratio errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

# mV of nd*(kT/q)*ln(ratio) at 300.15 K
proc dveb_exact {ratio {nd 1.0}} {
    expr {1e3 * $nd * 1.380649e-23 * 300.15 / 1.602176634e-19 * log($ratio)}
}

test array-24 {24 units against one: V_T ln 24 = 82.20 mV, a ratio of 1} -body {
    lassign [array_bench ""] dveb ratio err
    list [near $dveb [dveb_exact 24] 0.01] [near $ratio 1.0 1e-4] $err
} -result {1 1 0}

test array-12 {12 units against one: the ratio is ln 12/ln 24} -body {
    lassign [array_bench "m1=12"] dveb ratio err
    list [near $dveb [dveb_exact 12] 0.01] [near $ratio [expr {log(12)/log(24)}] 1e-4] $err
} -result {1 1 0}

test array-emission {an emission coefficient of 1.02 scales both figures by 1.02} -body {
    lassign [array_bench "nd=1.02"] dveb ratio err
    list [near $dveb [dveb_exact 24 1.02] 0.01] [near $ratio 1.02 1e-4] $err
} -result {1 1 0}

test array-swapped {the 24 units on vb instead of e1: both figures change sign} -body {
    lassign [array_bench "m1=1 m2=24"] dveb ratio err
    list [near $dveb [expr {-[dveb_exact 24]}] 0.01] [near $ratio -1.0 1e-4] $err
} -result {1 1 0}

test array-no-e1 {the core one level deeper: no figure without an error} -body {
    lassign [array_bench "" tests/cases/array/dut_nested.sp] dveb ratio err
    list [expr {$dveb eq "none" || $err > 0}] [expr {$ratio eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1 1}

cleanupTests
