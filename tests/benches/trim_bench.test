# trim_bench.test -- tests of the trim bench, benches/trim.tcl (a command bench).
#
# The committed script runs as signoff runs it, from a temporary root that holds copies of
# trim/trim.tcl and benches/trim_drv.inc and a known spice/bgr.spice (tests/cases/trim_bench), with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.  The known Vref has its end-point slope
# zero at code `zero` and a bow curv*(T + 40)*(T - 125), so the code and the box TC are known.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] deck.tcl]

# Run benches/trim.tcl from a fresh root with SPICE as its spice/bgr.spice and a header that sets
# PARAMS; UNSET names environment variables to leave out, PATH replaces the search path.
# Returns {exit-status output}.
proc trim_bench {spice params {unset {}} {path ""}} {
    set root [file join [temporaryDirectory] trimroot]
    file delete -force $root
    makeDirectory trimroot
    foreach sub {benches trim spice run} {
        file mkdir [file join $root $sub]
    }
    file copy [file join $::benchroot benches trim_drv.inc] [file join $root benches]
    file copy [file join $::benchroot trim trim.tcl] [file join $root trim]
    file copy [file join $::benchroot tests cases trim_bench $spice] [file join $root spice bgr.spice]
    set f [open [file join $root header.sp] w]
    puts $f [readfile [file join $::benchroot tests cases trim_bench header.sp]]
    puts $f ".param $params"
    close $f
    close [open [file join $root netlist.sp] w]

    # restored name by name: array unset leaves the process environment as it was
    set touched {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PATH}
    set saved {}
    foreach name $touched {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(SIGNOFF_HEADER) [file join $root header.sp]
    set ::env(SIGNOFF_NETLIST) [file join $root netlist.sp]
    set ::env(SIGNOFF_DIR) [file join $root run]
    foreach name $unset {
        unset ::env($name)
    }
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set cwd [pwd]
    cd $root
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $::benchroot benches trim.tcl] 2>@1} out opts]} {
            set status [lindex [dict get $opts -errorcode] end]
            if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
                set status crashed
            }
        }
    } finally {
        cd $cwd
        foreach name $touched {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } elseif {[info exists ::env($name)]} {
                unset ::env($name)
            }
        }
    }
    list $status $out
}

# 1 for an exit of the script with a status other than 0; a crash of the run is not one.
proc exited_nonzero {status} {
    expr {[string is integer -strict $status] && $status != 0}
}

# {status trim_code tc_box_ppm}; a figure not printed reads "none".
proc trim_figures {args} {
    lassign [trim_bench {*}$args] status out
    set code none
    set box none
    regexp -line {^trim_code = (\S+)$} $out - code
    regexp -line {^tc_box_ppm = (\S+)$} $out - box
    list $status $code $box
}

# Box TC at the zero itself: the bow alone, 6800*|curv| on the 5 C grid, over V(27) = v0 - 6566*curv.
proc box_of_bow {curv} {
    expr {1e6 * 6800.0 * abs($curv) / ((1.0 - 6566.0 * $curv) * 165.0)}
}

# Box TC of a straight line with the code one LSB-fraction off the zero (v0 = 1, curv = 0).
proc box_of_line {slope code zero} {
    expr {1e6 * abs($slope * (1.0 / (888 + $code) - 1.0 / (888 + $zero))) / 165.0}
}

# KNOWN ZEROS
# The tolerance of 0.12 ppm/C suits six-digit readings (10 uV steps near 1 V); the script now reads
# twelve, which the resolution test holds to 0.002.  On the lines below the codes 199, 200 and 201
# give box TCs at least 0.3 ppm/C apart.
test trim-bench-zero-100 {zero at code 100, bowed up: code 100, box TC of the bow alone} -body {
    lassign [trim_figures bgr.spice "zero=100 curv=-1e-7"] status code box
    list $status $code [near $box [box_of_bow -1e-7] 0.12]
} -result {0 100 1}

test trim-bench-zero-37 {zero at code 37, bowed down twice as much} -body {
    lassign [trim_figures bgr.spice "zero=37 curv=2e-7"] status code box
    list $status $code [near $box [box_of_bow 2e-7] 0.12]
} -result {0 37 1}

test trim-bench-rounded-down {zero at 200.4 on a line: code 200, and the sweep runs at 200} -body {
    lassign [trim_figures bgr.spice "zero=200.4 curv=0 slope=300"] status code box
    list $status $code [near $box [box_of_line 300 200 200.4] 0.12]
} -result {0 200 1}

test trim-bench-rounded-up {zero at 200.6 on a line: code 201} -body {
    lassign [trim_figures bgr.spice "zero=200.6 curv=0 slope=300"] status code box
    list $status $code [near $box [box_of_line 300 201 200.6] 0.12]
} -result {0 201 1}

test trim-bench-resolution {the box TC of a 0.614 ppm/C line within 0.002} -body {
    lassign [trim_figures bgr.spice "zero=200.4 curv=0 slope=300"] status code box
    list $status $code [near $box [box_of_line 300 200 200.4] 0.002]
} -result {0 200 1}

test trim-bench-readings {the readings file holds the six readings at codes 0 and 255} -body {
    lassign [trim_bench bgr.spice "zero=100"] status out
    set found {}
    foreach line [split [readfile [file join [temporaryDirectory] trimroot run readings.txt]] \n] {
        if {[regexp {^(\d+) (\S+) \S+$} $line - code temp]} {
            lappend found $code $temp
        }
    }
    list $status $found
} -result {0 {0 -40 0 27 0 125 255 -40 255 27 255 125}}

# FAILURES
test trim-bench-no-bracket {codes 0 and 255 on one side of zero: no code, a non-zero exit} -body {
    lassign [trim_bench bgr.spice "zero=-50"] status out
    list [exited_nonzero $status] [regexp {found no code} $out] [regexp {trim_code|tc_box_ppm} $out]
} -result {1 1 0}

test trim-bench-no-dir {SIGNOFF_DIR not set: a non-zero exit before any run} -body {
    lassign [trim_bench bgr.spice "" SIGNOFF_DIR] status out
    list [exited_nonzero $status] [regexp {SIGNOFF_DIR is not set} $out] [regexp {trim_code} $out]
} -result {1 1 0}

test trim-bench-no-header {SIGNOFF_HEADER not set: a non-zero exit} -body {
    lassign [trim_bench bgr.spice "" SIGNOFF_HEADER] status out
    list [exited_nonzero $status] [regexp {SIGNOFF_HEADER is not set} $out] [regexp {trim_code} $out]
} -result {1 1 0}

test trim-bench-no-netlist {SIGNOFF_NETLIST not set: a non-zero exit} -body {
    lassign [trim_bench bgr.spice "" SIGNOFF_NETLIST] status out
    list [exited_nonzero $status] [regexp {SIGNOFF_NETLIST is not set} $out] [regexp {trim_code} $out]
} -result {1 1 0}

test trim-bench-sim-error {a netlist ngspice rejects: a non-zero exit naming the deck} -body {
    lassign [trim_bench bgr_nomodel.spice ""] status out
    list [exited_nonzero $status] [regexp {readings\.sp} $out] [regexp {trim_code} $out]
} -result {1 1 0}

test trim-bench-missing-reading {no operating point at 125 C, so two readings are missing: a non-zero exit, no code} -body {
    lassign [trim_bench bgr_hot_open.spice ""] status out
    list [exited_nonzero $status] [regexp {readings\.sp} $out] [regexp {trim_code} $out]
} -result {1 1 0}

test trim-bench-no-ngspice {no ngspice on the path: a non-zero exit} -body {
    set empty [makeDirectory emptypath]
    lassign [trim_bench bgr.spice "" {} $empty] status out
    list [exited_nonzero $status] [regexp {ngspice failed} $out] [regexp {trim_code} $out]
} -result {1 1 0}

cleanupTests
