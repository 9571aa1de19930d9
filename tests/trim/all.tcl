# all.tcl -- run every *.test in tests/trim; exit status 1 if any fails.
#
#   tclsh tests/trim/all.tcl [tcltest options]
#
# The files run in this interpreter, and a closing line "trim: N passed, M failed" sums them.

package require Tcl 8.6
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv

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
set bad [tcltest::runAllTests]
puts "trim: [dict get $::sum Passed] passed, [dict get $::sum Failed] failed"
exit [expr {($bad || [dict get $::sum Failed] > 0 || [dict get $::sum Total] == 0) ? 1 : 0}]
