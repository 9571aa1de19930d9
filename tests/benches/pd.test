# pd.test -- tests of the power-down measurements in benches/pd.sp and benches/pd_leak.sp.
#
# Each bench's .control section, as committed, runs in ngspice (deck.tcl) on a stand-in macro
# (tests/cases/pd, on the stand-in devices of nfet.sp and pfet.sp) with the bench's node and device
# names.  Its supply current and Vref in power-down are parameters, and its off devices leak only
# gmin times their drain voltage, so every Vref shift is written here from the circuit's equations.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set pdCases {tests/cases/pd/nfet.sp tests/cases/pd/pfet.sp tests/cases/pd/leaks.sp tests/cases/pd/known_pd.sp}

# Every value printed under NAME, in order (the bench prints its shifts at -40 and at 125 C).
proc printed {name} {
    regexp -all -inline -line "^$name = (\\S+)\$" $::controllog
}

# The bench on the stand-in: {idd_pd_na vref_pd_mv {pull-down shifts} {all shifts} tc_leak_ppm
# errors}; a figure not printed reads "none".
proc pd {params {cases ""}} {
    if {$cases eq ""} {
        set cases $::pdCases
    }
    set r [run_control pd $cases $params]
    set errors [dict get $r errors]
    set r [dict merge $r [run_control pd_leak $cases "pdon=0 $params"]]
    dict incr r errors $errors
    set out {}
    foreach k {idd_pd_na vref_pd_mv} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    foreach k {vref_pulldown_shift_uv vref_leak_shift_uv} {
        set v {}
        foreach {- x} [printed $k] {
            lappend v $x
        }
        lappend out $v
    }
    foreach k {tc_leak_ppm errors} {
        lappend out [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]
    }
    return $out
}

# The stand-in's shifts in uV at temperature t: {pull-down alone, every device}.
proc expected {t args} {
    array set p {vdd 1.8 iref 2.5e-6 rtwo 4e5 tc 0 ge 0 gg 0 ie 1e-6 re 5e5 ig 1e-6 rg 5e5}
    array set p $args
    set g 1e-10
    set r [expr {$p(rtwo)*(1 + $p(tc)*($t - 27))}]
    set ve [expr {$p(ie)/(1/$p(re) + $g)}]
    set vg [expr {($p(ig) + $g*$p(vdd))/(1/$p(rg) + $g)}]
    set in [expr {$p(iref) + $p(ge)*$ve + $p(gg)*$vg}]
    set run [expr {$in/(1/$r + $g)}]
    set nopull [expr {$in*$r}]
    set none [expr {($p(iref) + $p(ge)*$p(ie)*$p(re) + $p(gg)*$p(ig)*$p(rg))*$r}]
    list [expr {1e6*($run - $nopull)}] [expr {1e6*($run - $none)}]
}

proc nearall {as bs tol} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a $as b $bs {
        if {![near $a $b $tol]} {
            return 0
        }
    }
    return 1
}

# POWER-DOWN
# The supply current includes the stand-in PMOS drain junctions' 0.64 nA (gmin across 1.7 V three
# times and 1.3 V once).
test pd-current {20 nA and 2 mV in power-down: 20.64 nA, 2 mV} -body {
    lassign [pd ""] i v sr sa tc err
    list [near $i 20.64 0.01] [near $v 2 0.001] $err
} -result {1 1 0}

test pd-window {a 1 uA burst from 100 to 170 us ends before the 180 to 200 us window} -body {
    lassign [pd "iburst=1u"] i v sr sa tc err
    list [near $i 20.64 0.01] $err
} -result {1 0}

test pd-running-current {the running current (10 uA) is not what the bench reads in power-down} -body {
    lassign [pd "ipd=45n irun=30u"] i v sr sa tc err
    list [near $i 45.64 0.01] $err
} -result {1 0}

test pd-vref-high {Vref left at 0.3 V in power-down reads 300 mV} -body {
    lassign [pd "vpd=0.3"] i v sr sa tc err
    list [near $v 300 0.1] $err
} -result {1 0}

# LEAKAGE WHILE RUNNING
test pd-leak-vref {only the vref pull-down matters: 100 pA at 1 V across 400 kOhm, -40 uV at both ends} -body {
    lassign [pd ""] i v sr sa tc err
    set e [expected 27]
    list [nearall $sr [list [lindex $e 0] [lindex $e 0]] 0.05] \
        [nearall $sa [list [lindex $e 1] [lindex $e 1]] 0.05] [near [lindex $e 0] -40 0.01] \
        [near $tc 0 1e-4] $err
} -result {1 1 1 1 0}

test pd-leak-nmos-node {e3 carried into Vref with a gain of 1 (Vref 1.5 V): its device's 50 pA adds -25 uV to the pull-down's -60} -body {
    lassign [pd "ge=2.5u"] i v sr sa tc err
    set e [expected 27 ge 2.5e-6]
    list [nearall $sr [list [lindex $e 0] [lindex $e 0]] 0.05] \
        [nearall $sa [list [lindex $e 1] [lindex $e 1]] 0.05] [near [lindex $e 0] -60 0.01] [near [lindex $e 1] -85 0.01] $err
} -result {1 1 1 1 0}

test pd-leak-pmos-node {gp carried into Vref with a gain of 1: its PMOS pushes 130 pA in, +65 uV against the pull-down's -60} -body {
    lassign [pd "gg=2.5u"] i v sr sa tc err
    set e [expected 27 gg 2.5e-6]
    list [nearall $sa [list [lindex $e 1] [lindex $e 1]] 0.05] [near [lindex $e 1] 5 0.01] $err
} -result {1 1 0}

test pd-leak-tc {R2 with 2000 ppm/C: the shift grows with R2 squared, so the TC moves} -body {
    lassign [pd "tc=2m"] i v sr sa tc err
    set c [expected -40 tc 2e-3]
    set h [expected 125 tc 2e-3]
    list [nearall $sa [list [lindex $c 1] [lindex $h 1]] 0.05] \
        [near $tc [expr {([lindex $h 1] - [lindex $c 1])/165.0}] 0.001] $err
} -result {1 1 0}

# MISSING DEVICES
test pd-no-device {a stand-in without the vref pull-down: no shift without an error} -setup {
    set dir [makeDirectory pdcases]
    set f [open [file join $::benchroot tests/cases/pd/leaks.sp]]
    set text [read $f]
    close $f
    set text [string map {"xmoffr vref vss vss vss sky130_fd_pr__nfet_01v8\n" ""} $text]
    set f [open [file join $dir leaks_nor.sp] w]
    puts $f $text
    close $f
} -body {
    lassign [pd "" [list tests/cases/pd/nfet.sp tests/cases/pd/pfet.sp [file join $dir leaks_nor.sp] tests/cases/pd/known_pd.sp]] i v sr sa tc err
    list [expr {$err > 0}]
} -result {1}

cleanupTests
