# codes_bench.test -- tests of benches/codes.tcl, which runs the codes deck as ranges of codes at
# once and takes the figures from every code's TC.
#
# The figures are checked on known TC lists, TC(code) = a + b*code + d*(code >= 128), and the
# ranges end to end: the committed deck's .control section, set to each range, runs in ngspice on
# the known-TC stand-in of tc.test (tests/cases/tc), and the ranges together must give the figures
# of the whole.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join $::benchroot benches codes.tcl]

proc known {a b d} {
    set tcs {}
    for {set code 0} {$code < 256} {incr code} {
        lappend tcs [expr {$a + $b*$code + ($code >= 128 ? $d : 0)}]
    }
    return $tcs
}

proc figures {tcs} {
    set r [codes_figures $tcs]
    list [format %.4f [dict get $r tc_step_max_ppm]] [format %.4f [dict get $r tc_step_min_ppm]] \
        [dict get $r tc_step_min_code]
}

# FIGURES
test codes-bench-dip {a dip at 127 -> 128 on a rising TC: min step b + d there, max step b} -body {
    figures [known -200 1.6 -1.8]
} -result {1.6000 -0.2000 128}

test codes-bench-dip-falling {the same dip on a falling TC: signed along the code, min -0.2 at 128} -body {
    figures [known 200 -1.6 1.8]
} -result {1.6000 -0.2000 128}

test codes-bench-jump {a jump of b + d at 128 is the largest step; the smallest is b} -body {
    lrange [figures [known -200 1.6 1.0]] 0 1
} -result {2.6000 1.6000}

test codes-bench-ends {TC at codes 0 and 255 are the list's ends} -body {
    set r [codes_figures [known -200 1.6 0]]
    list [format %.1f [dict get $r tc0_ppm]] [format %.1f [dict get $r tc255_ppm]]
} -result {-200.0 208.0}

# COLLECTING THE RANGES
test codes-bench-collect {ranges that share a code combine into one list} -body {
    set a ""
    set b ""
    for {set c 0} {$c <= 128} {incr c} {
        append a "code_tc $c = [expr {$c * 2}]\n"
    }
    for {set c 128} {$c < 256} {incr c} {
        append b "note\ncode_tc $c = [expr {$c * 2}]\n"
    }
    set tcs [codes_collect [list $a $b]]
    list [llength $tcs] [lindex $tcs 0] [lindex $tcs 128] [lindex $tcs 255]
} -result {256 0 256 510}

test codes-bench-missing {a code that no range printed is an error} -body {
    set a ""
    for {set c 0} {$c < 256} {incr c} {
        if {$c != 77} {
            append a "code_tc $c = 1.0\n"
        }
    }
    codes_collect [list $a]
} -returnCodes error -result {no TC for code 77}

test codes-bench-unread {a TC that is no number is an error} -body {
    codes_collect [list "code_tc 3 = nan(x)\n"]
} -returnCodes error -match glob -result {code 3: unread TC*}

test codes-bench-deck-lines {a deck without the range lines is refused} -body {
    codes_range_deck "* deck\n.control\nop\n.endc\n" 0 65
} -returnCodes error -match glob -result {*no line "set first = 0"*}

# END TO END ON THE STAND-IN
test codes-bench-ranges {the eight ranges of the committed deck give the whole deck's figures on the known TC} -body {
    set text [readfile [file join $::benchroot benches codes.sp]]
    regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text - control
    set body "* codes ranges on the stand-in\n"
    foreach c {tests/cases/tc/pins_direct.sp tests/cases/tc/known_tc.sp} {
        append body [readfile [file join $::benchroot $c]] "\n"
    }
    append body ".param a=-200 b=1.6 d=-1.8\n" $control "\n.end\n"
    set dir [makeDirectory codesranges]
    set decks {}
    foreach {first count} $::ranges {
        set deck [file join $dir codes_$first.sp]
        set f [open $deck w]
        puts $f [codes_range_deck $body $first $count]
        close $f
        lappend decks $deck
    }
    lassign [figures [codes_collect [ngspice_parallel "codes test" $decks]]] mx mn at
    # the deck prints each TC to six digits
    list [near $mx 1.6 0.002] [near $mn -0.2 0.002] $at
} -cleanup {
    removeDirectory codesranges
} -result {1 1 128}

cleanupTests
