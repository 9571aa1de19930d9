# headroom.test -- tests of the tail and copy headroom measurements in benches/headroom.sp.
#
# The bench's .control section, as committed, runs in ngspice (deck.tcl) on known tail voltages
# and output copies with the bench's net and device names (tests/cases/headroom).  The copies are a
# kit-free level 1 stand-in under the kit cell's name, so V_DSsat = V_SG - vt exactly and each
# copy's margin is its own parameter; the tails and copies read differently at codes 0 and 128.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set headroomCases {benches/trim_drv.inc tests/cases/headroom/pfet.sp tests/cases/headroom/copies.sp
    tests/cases/headroom/known_headroom.sp}

# {tail1 tail2 tail worst errors least-device}; a figure not printed reads "none".
proc headroom {params {dut tests/cases/headroom/dut.sp}} {
    set r [run_control headroom [list {*}$::headroomCases $dut] $params]
    set out {}
    foreach k {tail1_vsd_mv tail2_vsd_mv tail_vsd_mv copy_margin_mv errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    if {![regexp -line {^least copy margin at (\S+)$} $::controllog - device]} {
        set device none
    }
    lappend out $device
}

# TAILS AT CODE 128
test headroom-tails {tails 300 and 400 mV below vdd at code 128 (150 and 200 at code 0): the smaller is tail 1} -body {
    lassign [headroom ""] t1 t2 t m err
    list [near $t1 300 0.01] [near $t2 400 0.01] [near $t 300 0.01] $err
} -result {1 1 1 0}

test headroom-tails-swapped {tails 450 and 280 mV: the smaller is tail 2} -body {
    lassign [headroom "vsd1=0.45 vsd2=0.28"] t1 t2 t m err
    list [near $t1 450 0.01] [near $t2 280 0.01] [near $t 280 0.01] $err
} -result {1 1 1 0}

# COPIES AT CODE 0 (100 mV each unless set; 100 mV more at code 128)
test headroom-copies-equal {every copy 100 mV above V_DSsat at code 0} -body {
    lassign [headroom ""] t1 t2 t m err
    list [near $m 100 0.01] $err
} -result {1 0}

test headroom-copy-first {the first copy read (xptat.xma) is the worst} -body {
    lassign [headroom "mg_ma=0.035"] t1 t2 t m err dev
    list [near $m 35 0.01] $dev $err
} -result {1 xptat.xma 0}

test headroom-copy-last {the last copy read (xctat.xm3c) is the worst} -body {
    lassign [headroom "mg_m3c=0.02"] t1 t2 t m err dev
    list [near $m 20 0.01] $dev $err
} -result {1 xctat.xm3c 0}

test headroom-copy-middle {two low copies: the lower one, in the middle of the list, wins} -body {
    lassign [headroom "mg_mbc=0.07 mg_mr=0.05"] t1 t2 t m err dev
    list [near $m 50 0.01] $dev $err
} -result {1 xctat.xmr 0}

test headroom-copy-triode {a copy in triode: a negative margin} -body {
    lassign [headroom "mg_md=-0.03"] t1 t2 t m err dev
    list [near $m -30 0.01] $dev $err
} -result {1 xctat.xmd 0}

test headroom-copy-vdsat {V_SG of 0.8 V: V_DSsat of 0.4 V is taken off each V_SD} -body {
    lassign [headroom "vsg=0.8 mg_mpc=0.06"] t1 t2 t m err dev
    list [near $m 60 0.01] $dev $err
} -result {1 xptat.xmpc 0}

# MISSING INPUTS
test headroom-no-probes {the macro one level deeper: no figure without an error} -body {
    lassign [headroom "" tests/cases/headroom/dut_nested.sp] t1 t2 t m err
    set out {}
    foreach v [list $t1 $t2 $t $m] {
        lappend out [expr {$v eq "none" || $err > 0}]
    }
    lappend out [expr {$err > 0}]
} -result {1 1 1 1 1}

test headroom-no-driver {no trim driver: alterparam fails and ngspice reports it} -body {
    set r [run_control headroom {tests/cases/headroom/pfet.sp tests/cases/headroom/copies.sp
        tests/cases/headroom/known_headroom.sp tests/cases/headroom/dut.sp} ""]
    expr {[dict get $r errors] > 0}
} -result 1

cleanupTests
