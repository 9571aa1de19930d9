# noise.test -- tests of the 0.1 to 10 Hz output noise measurement in benches/noise.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on a resistor's thermal
# noise through a one-pole filter on vref (tests/cases/noise).  The expected rms value is the closed
# form of that filter's integral at ngspice's 27 C, never the bench's own sum.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

proc noise {params {cases {tests/cases/noise/filter.sp tests/cases/noise/known_noise.sp tests/cases/noise/dut.sp}}} {
    set r [run_control noise $cases $params]
    list [expr {[dict exists $r vn_uvrms] ? [dict get $r vn_uvrms] : "none"}] [dict get $r errors]
}

# uV rms of 4kTR/(1 + (f/fc)^2) from 0.1 to 10 Hz, fc = 1/(2 pi R C)
proc vn_exact {r c} {
    set kt [expr {1.380649e-23 * 300.15}]
    set fc [expr {1.0 / (2.0 * acos(-1) * $r * $c)}]
    expr {1e6 * sqrt(4.0 * $kt * $r * $fc * (atan(10.0 / $fc) - atan(0.1 / $fc)))}
}

test noise-pole-1hz {1 GOhm with its pole at 1 Hz, inside the band: 4.77 uV} -body {
    lassign [noise "cn=159.1549p"] vn err
    list [near $vn [vn_exact 1e9 159.1549e-12] 0.01] $err
} -result {1 0}

test noise-white {1 GOhm with its pole at 159 kHz: flat over the band, sqrt(4kTR*9.9 Hz) = 12.81 uV} -body {
    lassign [noise "cn=1f"] vn err
    list [near $vn [vn_exact 1e9 1e-15] 0.01] [near $vn 12.81 0.01] $err
} -result {1 1 0}

test noise-pole-100mhz {1 GOhm with its pole at 0.1 Hz, the band's lower end} -body {
    lassign [noise "cn=1591.549p"] vn err
    list [near $vn [vn_exact 1e9 1591.549e-12] 0.005] $err
} -result {1 0}

test noise-resistance {100 MOhm with its pole at 0.1 Hz: sqrt(10) less than 1 GOhm's} -body {
    lassign [noise "rn=100meg cn=15.91549n"] vn err
    list [near $vn [vn_exact 1e8 15.91549e-9] 0.002] $err
} -result {1 0}

test noise-no-input {no source named vdd: no figure without an error} -body {
    lassign [noise "" {tests/cases/noise/filter.sp tests/cases/noise/supply_renamed.sp}] vn err
    list [expr {$vn eq "none" || $err > 0}] [expr {$err > 0}]
} -result {1 1}

cleanupTests
