#!/usr/bin/env tclsh
# Runs benches/codes.sp as eight ranges of codes at once, one ngspice process each, and takes the
# figures from the end-point TC of every code.  Each code needs three cold operating points of the
# extracted macro, about twelve minutes a corner in one process, and a planted fault runs its
# corners one after the other.

set root [pwd]
set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# first code and count of each range; neighbouring ranges share a code
set ranges {0 33 32 33 64 33 96 33 128 33 160 33 192 33 224 32}

# the deck's control section set to one range of codes
proc codes_range_deck {text first count} {
    foreach {from to} [list "set first = 0\n" "set first = $first\n" "set count = 256\n" "set count = $count\n"] {
        if {[string first $from $text] < 0} {
            error "the codes deck has no line \"[string trim $from]\""
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# every code's TC from the runs' outputs, as a list from code 0 to 255
proc codes_collect {outputs} {
    set tc [dict create]
    foreach output $outputs {
        foreach {- code value} [regexp -all -inline -line {^code_tc (\d+) = (\S+)$} $output] {
            if {![string is double -strict $value]} {
                error "code $code: unread TC \"$value\""
            }
            dict set tc $code $value
        }
    }
    set tcs {}
    for {set code 0} {$code < 256} {incr code} {
        if {![dict exists $tc $code]} {
            error "no TC for code $code"
        }
        lappend tcs [dict get $tc $code]
    }
    return $tcs
}

# the deck's figures from the TC of every code: the steps are signed along the code, so the
# smallest step of a falling TC is minus its largest
proc codes_figures {tcs} {
    set stepmax -1e9
    set stepmin 1e9
    for {set code 1} {$code < [llength $tcs]} {incr code} {
        set step [expr {[lindex $tcs $code] - [lindex $tcs $code-1]}]
        if {$step < $stepmin} {
            set stepmin $step
            set codemin $code
        }
        if {$step > $stepmax} {
            set stepmax $step
            set codemax $code
        }
    }
    if {[lindex $tcs end] - [lindex $tcs 0] > 0} {
        set smin $stepmin
        set worst $codemin
    } else {
        set smin [expr {-$stepmax}]
        set worst $codemax
    }
    dict create tc0_ppm [lindex $tcs 0] tc255_ppm [lindex $tcs end] \
        tc_step_max_ppm [expr {max(abs($stepmax), abs($stepmin))}] tc_step_min_ppm $smin \
        tc_step_min_code $worst
}

# MAIN
if {[info exists argv0] && [file tail $argv0] eq "codes.tcl"} {
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($v)]} {
            puts stderr "codes: $v is not set"
            exit 1
        }
    }
    if {[catch {
        set text [map_deck [readfile [file join $here codes.sp]] {} {} {} \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
        set decks {}
        foreach {first count} $ranges {
            set deck [file join $::env(SIGNOFF_DIR) codes_$first.sp]
            set f [open $deck w]
            puts $f [codes_range_deck $text $first $count]
            close $f
            lappend decks $deck
        }
    } err]} {
        puts stderr "codes: $err"
        exit 1
    }
    if {[catch {codes_figures [codes_collect [ngspice_parallel codes $decks]]} figures]} {
        puts stderr "codes: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
