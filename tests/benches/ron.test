# ron.test -- tests of the switch and leakage measurements in benches/ron.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on a known R4 chain with the
# extracted core's net names (tests/cases/ron): every switch is exactly rs<i> or rb<i> when on, so
# each ratio is one of them over R_LSB, and a leak lk<i> out of b<i> or a segment error e<i> gives a
# known leak_err.  Expected figures are written here from those parameters.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set ronCases {benches/trim_drv.inc tests/cases/tc/pins_drv.sp tests/cases/ron/chain.sp
    tests/cases/ron/known_ron.sp}

# The bench on the known chain: {code1 code254 max leak errors}; a figure not printed reads "none".
proc ron {params {dut tests/cases/ron/dut.sp}} {
    set r [run_control ron [list {*}$::ronCases $dut] $params]
    set out {}
    foreach k {ron_ratio_code1 ron_ratio_code254 ron_ratio_max leak_err_mv errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

# SWITCHES (R_LSB = 1 kOhm, series 50 Ohm, bypass 40 Ohm unless set)
test ron-code1-series0 {code 1: bit 0's series switch, the first one read, is the largest} -body {
    lassign [ron "rs0=60"] c1 c254 mx lk err
    list [near $c1 0.060 1e-4] [near $c254 0.050 1e-4] [near $mx 0.060 1e-4] $err
} -result {1 1 1 0}

test ron-code1-bypass7 {code 1: bit 7's bypass switch, the last one read, is the largest} -body {
    lassign [ron "rb7=80"] c1 c254 mx lk err
    list [near $c1 0.080 1e-4] [near $c254 0.050 1e-4] [near $mx 0.080 1e-4] $err
} -result {1 1 1 0}

test ron-code1-bypass4 {code 1: a bypass switch in the middle of the chain, between its own nodes} -body {
    lassign [ron "rb4=65"] c1 c254 mx lk err
    list [near $c1 0.065 1e-4] [near $c254 0.050 1e-4] $err
} -result {1 1 0}

test ron-code254-bypass0 {code 254: bit 0's bypass switch is the largest, and the maximum is code 254's} -body {
    lassign [ron "rb0=90"] c1 c254 mx lk err
    list [near $c1 0.050 1e-4] [near $c254 0.090 1e-4] [near $mx 0.090 1e-4] $err
} -result {1 1 1 0}

test ron-code254-series7 {code 254: bit 7's series switch, the last one read, is the largest} -body {
    lassign [ron "rs7=75"] c1 c254 mx lk err
    list [near $c1 0.050 1e-4] [near $c254 0.075 1e-4] [near $mx 0.075 1e-4] $err
} -result {1 1 1 0}

test ron-code254-series3 {code 254: a series switch in the middle of the chain} -body {
    lassign [ron "rs3=66"] c1 c254 mx lk err
    list [near $c254 0.066 1e-4] [near $mx 0.066 1e-4] $err
} -result {1 1 0}

test ron-lsb {a 2 kOhm LSB halves every ratio} -body {
    lassign [ron "rlsb=2k rs0=60 rb0=90"] c1 c254 mx lk err
    list [near $c1 0.030 1e-4] [near $c254 0.045 1e-4] [near $mx 0.045 1e-4] $err
} -result {1 1 1 0}

# LEAKAGE AT CODE 255 (1 uA down the chain): a leak at b<k> takes lk from every segment below k,
# leak_err = -lk*R_LSB*(2^k + ... + 2^7)
test ron-leak-none {an ideal chain has no leakage error} -body {
    lassign [ron ""] c1 c254 mx lk err
    list [near $lk 0 1e-4] $err
} -result {1 0}

test ron-leak-b1 {1 nA out of b1: -254 nA*kOhm} -body {
    lassign [ron "lk1=1n"] c1 c254 mx lk err
    list [near $lk -0.254 0.001] $err
} -result {1 0}

test ron-leak-b4 {1 nA out of b4: -240 nA*kOhm} -body {
    lassign [ron "lk4=1n"] c1 c254 mx lk err
    list [near $lk -0.240 0.001] $err
} -result {1 0}

test ron-leak-b7 {2 nA out of b7: -2*128 nA*kOhm} -body {
    lassign [ron "lk7=2n"] c1 c254 mx lk err
    list [near $lk -0.256 0.001] $err
} -result {1 0}

test ron-leak-segment3 {segment 3 1 % long: -8 LSB*1 % of 1 mV} -body {
    lassign [ron "e3=0.01"] c1 c254 mx lk err
    list [near $lk -0.080 0.001] $err
} -result {1 0}

test ron-leak-segment0 {segment 0 1 % long: the reference segment, so +254 LSB*1 % of 1 mV} -body {
    lassign [ron "e0=0.01"] c1 c254 mx lk err
    list [near $lk 2.54 0.002] $err
} -result {1 0}

# MISSING INPUTS
test ron-no-driver {no trim driver: alterparam fails and ngspice reports it} -body {
    set r [run_control ron {tests/cases/ron/chain.sp tests/cases/ron/known_ron.sp tests/cases/ron/dut.sp} ""]
    expr {[dict get $r errors] > 0}
} -result 1

test ron-no-probes {the schematic's hierarchy: no probe exists, so no figure without an error} -body {
    lassign [ron "" tests/cases/ron/dut_nested.sp] c1 c254 mx lk err
    set out {}
    foreach v [list $c1 $c254 $mx $lk] {
        lappend out [expr {$v eq "none" || $err > 0}]
    }
    lappend out [expr {$err > 0}]
} -result {1 1 1 1 1}

cleanupTests
