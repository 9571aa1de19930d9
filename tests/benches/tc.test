# tc.test -- tests of the TC measurements in benches/codes.sp and benches/bracket.sp.
#
# Each bench's .control section, as committed, runs in ngspice on a Vref whose end-point TC is
# known at every code (tests/cases/tc/known_tc_*.sp): TC(code) = a + b*code + d*(code >= 128).
# Expected figures are written here from a, b and d, never taken from the benches.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc readfile {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# Run bench B's .control section on case file C with the .param overrides P; return a dict of
# every "name = number" it printed, plus "errors" (the count of ngspice error lines).
proc run_bench {b c p} {
    set text [readfile [file join $::root benches $b.sp]]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text - ctl]} {
        error "benches/$b.sp has no .control section"
    }
    set deck [file join [makeDirectory tcrun] deck.sp]
    set out [open $deck w]
    puts $out [readfile [file join $::root tests cases tc $c]]
    puts $out [readfile [file join $::root benches trim_drv.inc]]
    puts $out ".param $p"
    puts $out $ctl
    puts $out ".end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    set res [dict create errors [regexp -all -line {^Error} $log]]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $v]} {
            dict set res $k $v
        }
    }
    return $res
}

proc near {a b {tol 0.002}} {
    expr {abs($a - $b) <= $tol}
}

proc codes {p} {
    set r [run_bench codes known_tc_pins.sp $p]
    list [dict get $r tc_step_max_ppm] [dict get $r tc_step_min_ppm] [dict get $r tc_step_min_code] [dict get $r errors]
}

test codes-dip {a dip at 127 -> 128 on a rising TC: min step b + d there, max step b} -body {
    lassign [codes "a=-200 b=1.6 d=-1.8"] mx mn at err
    list [near $mx 1.6] [near $mn -0.2] $at $err
} -result {1 1 128 0}

test codes-dip-falling {the same dip on a falling TC: steps are signed along code 0 -> 255} -body {
    lassign [codes "a=200 b=-1.6 d=1.8"] mx mn at err
    list [near $mx 1.6] [near $mn -0.2] $at $err
} -result {1 1 128 0}

test codes-jump {a jump of b + d at 128: it is the largest step; the smallest is b} -body {
    lassign [codes "a=-200 b=1.6 d=1.0"] mx mn at err
    list [near $mx 2.6] [near $mn 1.6] $err
} -result {1 1 0}

proc bracket {p} {
    set r [run_bench bracket known_tc_drv.sp $p]
    list [dict get $r tc0_ppm] [dict get $r tc255_ppm] [dict get $r bracket_ppm] [dict get $r errors]
}

test bracket-code0-smaller {opposite signs, |TC0| the smaller: bracket = |TC0|} -body {
    lassign [bracket "a=-200 b=1.6 d=0"] t0 t255 br err
    list [near $t0 -200] [near $t255 208] [near $br 200] $err
} -result {1 1 1 0}

test bracket-code255-smaller {opposite signs, |TC255| the smaller: bracket = |TC255|} -body {
    lassign [bracket "a=-300 b=1.6 d=0"] t0 t255 br err
    list [near $t255 108] [near $br 108] $err
} -result {1 1 0}

test bracket-both-positive {one sign (both positive): bracket = minus the smaller} -body {
    lassign [bracket "a=10 b=1.6 d=0"] t0 t255 br err
    list [near $br -10] $err
} -result {1 0}

test bracket-both-negative {one sign (both negative, falling): bracket = minus the smaller} -body {
    lassign [bracket "a=-10 b=-1.6 d=0"] t0 t255 br err
    list [near $br -10] $err
} -result {1 0}

cleanupTests
