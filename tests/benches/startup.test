# startup.test -- tests of the settling measurements in benches/startup.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on piecewise-linear Vref,
# R_B voltage and start-up gate waves with the bench's node names (tests/cases/startup), whose band
# crossings are at known times.  The supply ramp ends at 10 us and the run at 300 us, so a time is
# counted from 10 us and a wave that never settles prints 290.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set startupCases {tests/cases/startup/ramps.sp tests/cases/startup/known_startup.sp}

# The bench on the known waves: {vref_dc_v end_err_pct t_settle_us t_bias_us errors vref_peak_v}; a
# figure not printed reads "none".
proc startup {params {dut tests/cases/startup/dut.sp}} {
    set r [run_control startup [list {*}$::startupCases $dut] $params]
    set out {}
    foreach k {vref_dc_v end_err_pct t_settle_us t_bias_us errors vref_peak_v} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

# VREF (running point vf = 1 V; 0 V until ta = 10 us, then a line to 1 V at tb = 60 us)
test startup-ramp {a line from 0 V at 10 us to 1 V at 60 us is within 1 % from 59.5 us} -body {
    lassign [startup ""] dc end ts tb err
    list [near $dc 1.0 1e-6] [near $end 0 1e-4] [near $ts 49.5 0.05] $err
} -result {1 1 1 0}

test startup-overshoot {a 5 % overshoot at 20 us falling to 1 V at 70 us: the last entry into the band, at 60 us} -body {
    lassign [startup "ta=20u va=1.05 tb=70u vb=1 tc=80u vc=1"] dc end ts tb err
    list [near $ts 50 0.05] $err
} -result {1 0}

test startup-undershoot {a 5 % undershoot recovering the same way: the band is either side of Vref} -body {
    lassign [startup "ta=20u va=0.95 tb=70u vb=1 tc=80u vc=1"] dc end ts tb err
    list [near $ts 50 0.05] $err
} -result {1 0}

test startup-never {Vref ending 10 % low never settles: 290 us, and the end error is 10 %} -body {
    lassign [startup "vc=0.9"] dc end ts tb err
    list [near $end 10 0.01] $ts $err
} -result {1 290 0}

test startup-before-ramp-end {Vref settled at 5 us, before the ramp's end: 0 us, not negative} -body {
    lassign [startup "ta=2u va=0 tb=5u vb=1 tc=6u vc=1"] dc end ts tb err
    list [near $ts 0 1e-6] $err
} -result {1 0}

test startup-relative {a 1.2 V point, ending 0.5 % high: errors relative to it, in the band from 1.188 V} -body {
    lassign [startup "vf=1.2 vb=1.206 vc=1.206"] dc end ts tb err
    list [near $dc 1.2 1e-6] [near $end 0.5 0.001] [near $ts [expr {50.0*1.188/1.206}] 0.05] $err
} -result {1 1 1 0}

# PEAK
test startup-peak {a line to 1 V peaks at 1 V} -body {
    lassign [startup ""] dc end ts tb err peak
    list [near $peak 1.0 1e-6] $err
} -result {1 0}

test startup-peak-overshoot {a 5 % overshoot peaks at 1.05 V although the run ends at 1 V} -body {
    lassign [startup "ta=20u va=1.05 tb=70u vb=1 tc=80u vc=1"] dc end ts tb err peak
    list [near $peak 1.05 1e-6] $err
} -result {1 0}

test startup-peak-absolute {the peak is a voltage, not relative to a 1.2 V point} -body {
    lassign [startup "vf=1.2 vb=1.206 vc=1.206"] dc end ts tb err peak
    list [near $peak 1.206 1e-6] $err
} -result {1 0}

# BIAS (R_B voltage: 0 V until 10 us, then to bf = 0.3 V at 30 us, within 10 % from 28 us; start-up
# gate: 1.5 V from 5 to 15 us, falling to 0 V at 20 us, through 0.2 V at 19.33 us)
test startup-bias-current-last {the R_B voltage settles after the gate falls: 18 us} -body {
    lassign [startup ""] dc end ts tb err
    list [near $tb 18 0.05] $err
} -result {1 0}

test startup-bias-gate-last {the gate falls after the R_B voltage settles (through 0.2 V at 48.67 us)} -body {
    lassign [startup "tsa=40u vsa=1.5 tsb=40u vsb=1.5 tsc=50u vsc=0"] dc end ts tb err
    list [near $tb [expr {40.0 - 10.0 + 10.0*1.3/1.5}] 0.05] $err
} -result {1 0}

test startup-bias-gate-low {a gate that never reaches 0.2 V leaves the R_B voltage alone} -body {
    lassign [startup "vsa=0.1 vsb=0.1 vsc=0.1"] dc end ts tb err
    list [near $tb 18 0.05] $err
} -result {1 0}

test startup-bias-overshoot {an R_B voltage overshooting to 0.4 V re-enters the band at 34 us} -body {
    lassign [startup "tba=20u vba=0.4 tbb=40u vbb=0.3"] dc end ts tb err
    list [near $tb 24 0.05] $err
} -result {1 0}

test startup-bias-gate-stuck {a gate ending at 0.3 V: the bias never starts, 290 us} -body {
    lassign [startup "vsc=0.3"] dc end ts tb err
    list $tb $err
} -result {290 0}

test startup-bias-current-off {an R_B voltage ending a third low: 290 us} -body {
    lassign [startup "vbc=0.2"] dc end ts tb err
    list $tb $err
} -result {290 0}

test startup-bias-early {a bias settled before the ramp's end: 0 us} -body {
    lassign [startup "tba=2u vba=0 tbb=4u vbb=0.3 tbc=5u vbc=0.3 tsa=1u tsb=2u tsc=3u"] dc end ts tb err
    list [near $tb 0 1e-6] $err
} -result {1 0}

# MISSING INPUTS
test startup-no-bias-probes {the bias one level deeper: no t_bias_us without an error} -body {
    lassign [startup "" tests/cases/startup/dut_nested.sp] dc end ts tb err
    list [expr {$tb eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1}

test startup-no-vref {no vref node: no Vref figure without an error} -body {
    lassign [startup "" tests/cases/startup/dut_novref.sp] dc end ts tb err
    list [expr {$dc eq "none" || $err > 0}] [expr {$end eq "none" || $err > 0}] \
        [expr {$ts eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1 1 1}

cleanupTests
