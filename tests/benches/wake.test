# wake.test -- tests of the wake-up measurements in benches/wake.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on piecewise-linear Vref
# and su waves with the bench's node names (tests/cases/wake), timed from pd's fall at 10.2 us plus
# the hold, so each band crossing is at a known time after it.  The bench holds pd for 5 us and
# then for 1 ms; a run lasts 200 us after the fall, so a wave that never settles prints 200.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set wakeCases {tests/cases/wake/waves.sp tests/cases/wake/known_wake.sp}

# The bench on the known waves, as a dict of its figures and errors; a figure not printed reads
# "none".
proc wake {params {dut tests/cases/wake/dut.sp}} {
    set r [run_control wake [list {*}$::wakeCases $dut] $params]
    set out [dict create]
    foreach k {vref_dc_v vref_sleep_mv t_wake_us wake_end_err_pct t_wake_su_us
            vref_sleep_long_mv t_wake_long_us wake_long_end_err_pct t_wake_long_su_us errors} {
        dict set out $k [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

# VREF (running point vf = 1 V; vsl = 0 V in power-down, then a line from 1 us to 51 us after the
# fall, within 1 % from 50.5 us)
test wake-line {a line back to 1 V: 50.5 us after either hold, ending at the point} -body {
    set r [wake ""]
    list [near [dict get $r vref_dc_v] 1 1e-6] [near [dict get $r t_wake_us] 50.5 0.05] \
        [near [dict get $r t_wake_long_us] 50.5 0.05] [near [dict get $r wake_end_err_pct] 0 1e-4] \
        [near [dict get $r vref_sleep_mv] 0 1e-3] [dict get $r errors]
} -result {1 1 1 1 1 0}

test wake-long-hold {the long hold's wave 20 us later: each hold reads its own run} -body {
    set r [wake "extra=20u"]
    list [near [dict get $r t_wake_us] 50.5 0.05] [near [dict get $r t_wake_long_us] 70.5 0.05] \
        [dict get $r errors]
} -result {1 1 0}

test wake-overshoot {a 5 % overshoot at 20 us falling to 1 V at 70 us: the last entry into the band, at 60 us} -body {
    set r [wake "ta=20u va=1.05 tb=70u vb=1 tc=80u vc=1"]
    list [near [dict get $r t_wake_us] 60 0.05] [near [dict get $r t_wake_long_us] 60 0.05] \
        [dict get $r errors]
} -result {1 1 0}

test wake-relative {a 1.2 V point, ending 0.5 % high: errors relative to it} -body {
    set r [wake "vf=1.2 vb=1.206 vc=1.206"]
    list [near [dict get $r wake_end_err_pct] 0.5 0.001] \
        [near [dict get $r t_wake_us] [expr {1.0 + 50.0*1.188/1.206}] 0.05] [dict get $r errors]
} -result {1 1 0}

test wake-never {Vref ending 10 % low never settles: 200 us, and the end error is 10 %} -body {
    set r [wake "vc=0.9"]
    list [dict get $r t_wake_us] [dict get $r t_wake_long_us] \
        [near [dict get $r wake_end_err_pct] 10 0.01] [dict get $r errors]
} -result {200 200 1 0}

test wake-not-down {Vref kept at 0.6 V in power-down (above half its point): not a wake-up, 200 us} -body {
    set r [wake "vsl=0.6"]
    list [dict get $r t_wake_us] [near [dict get $r vref_sleep_mv] 600 0.01] [dict get $r errors]
} -result {200 1 0}

test wake-stays-up {Vref that stays at its point through power-down: 200 us, not 0} -body {
    set r [wake "vsl=1"]
    list [dict get $r t_wake_us] [dict get $r t_wake_long_us] [dict get $r errors]
} -result {200 200 0}

test wake-partly-down {Vref at 0.3 V in power-down: read as 300 mV, and the return is timed} -body {
    set r [wake "vsl=0.3"]
    list [near [dict get $r vref_sleep_mv] 300 0.01] [near [dict get $r t_wake_us] 50.5 0.05] \
        [dict get $r errors]
} -result {1 1 0}

# SU (0 V until 0.2 us after the fall, vsu at 0.6 us, 0 V again at 5 us: through vdd/2 at 0.4 us)
test wake-su {su rising through 0.9 V 0.4 us after the fall} -body {
    set r [wake ""]
    list [near [dict get $r t_wake_su_us] 0.4 0.01] [near [dict get $r t_wake_long_su_us] 0.4 0.01] \
        [dict get $r errors]
} -result {1 1 0}

test wake-su-late {su rising from 3 us to 4 us: through vdd/2 at 3.5 us} -body {
    set r [wake "tsa=3u tsb=4u tsc=8u"]
    list [near [dict get $r t_wake_su_us] 3.5 0.01] [dict get $r errors]
} -result {1 0}

test wake-su-low {su reaching only 0.8 V, under vdd/2: it never rose, 200 us} -body {
    set r [wake "vsu=0.8"]
    list [dict get $r t_wake_su_us] [dict get $r t_wake_long_su_us] [dict get $r errors]
} -result {200 200 0}

test wake-su-in-edge {su through vdd/2 within pd's falling edge (0.05 us before its end): 0 us} -body {
    set r [wake "tsa=-0.1u tsb=0u tsc=5u"]
    list [near [dict get $r t_wake_su_us] 0 1e-6] [dict get $r errors]
} -result {1 0}

test wake-su-before-edge {su high only while pd is still high (it falls before pd's edge): never rose, 200 us} -body {
    set r [wake "tsa=-3u tsb=-2u tsc=-1u"]
    list [dict get $r t_wake_su_us] [dict get $r errors]
} -result {200 0}

# MISSING INPUTS
test wake-no-su {su one level deeper: no su figure without an error} -body {
    set r [wake "" tests/cases/wake/nested.sp]
    list [expr {[dict get $r t_wake_su_us] eq "none" || [dict get $r errors] > 0}] \
        [expr {[dict get $r errors] > 0}]
} -result {1 1}

cleanupTests
