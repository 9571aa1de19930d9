# deck.tcl -- shared by the tests in tests/benches: run a committed bench's .control section, as it
# stands in benches/, on a known circuit instead of the macro.
#
#   run_control BENCH CASES PARAMS
#     BENCH   a deck in benches/ (without .sp); its .control ... .endc lines are taken as written
#     CASES   files under tests/cases/ (and benches/), concatenated into the circuit part
#     PARAMS  a .param line's body that overrides the cases' parameters
#   returns a dict of every "name = number" ngspice printed, plus "errors", the count of its
#   lines that start with Error.
#   ::controllog keeps ngspice's whole output.

package require Tcl 8.6
package require tcltest 2.5

set ::benchroot [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc readfile {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc run_control {bench cases params} {
    set text [readfile [file join $::benchroot benches $bench.sp]]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text - ctl]} {
        error "benches/$bench.sp has no .control section"
    }
    set deck [file join [tcltest::makeDirectory deckrun] deck.sp]
    set out [open $deck w]
    puts $out "* $bench's .control on [join $cases {, }]"
    foreach c $cases {
        puts $out [readfile [file join $::benchroot $c]]
    }
    puts $out ".param $params"
    puts $out $ctl
    puts $out ".end"
    close $out
    catch {exec ngspice -b $deck 2>@1} log
    set ::controllog $log
    set res [dict create errors [regexp -all -line {^Error} $log]]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {[string is double -strict $v]} {
            dict set res $k $v
        }
    }
    return $res
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}
