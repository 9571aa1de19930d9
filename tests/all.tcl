# all.tcl -- run every *.test under tests/trim and tests/benches; exit status 1 if any fails.
#
#   tclsh tests/all.tcl [tcltest options]
#
# The files run in this interpreter (they share its globals, so this file keeps to ::testroot
# and ::sum), and a closing line "tests: N passed, M failed" sums them.

package require Tcl 8.6
package require tcltest 2.5

set ::testroot [file dirname [file normalize [info script]]]
set ::sum [dict create Total 0 Passed 0 Skipped 0 Failed 0]
# Called by tcltest::cleanupTests at the end of each test file, before it resets its counts
# (and once more by runAllTests itself, from this file, with the same counts: not added).
proc tcltest::cleanupTestsHook {} {
    if {[file tail [info script]] eq "all.tcl"} {
        return
    }
    foreach k {Total Passed Skipped Failed} {
        dict incr ::sum $k $tcltest::numTests($k)
    }
}
set bad 0
foreach dir {trim benches} {
    tcltest::configure -testdir [file join $::testroot $dir] -singleproc 1
    tcltest::configure {*}$argv
    if {[tcltest::runAllTests]} {
        set bad 1
    }
}
puts "tests: [dict get $::sum Passed] passed, [dict get $::sum Failed] failed"
exit [expr {($bad || [dict get $::sum Failed] > 0 || [dict get $::sum Total] == 0) ? 1 : 0}]
