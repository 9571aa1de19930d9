# all.tcl -- run every *.test under tests/trim, tests/benches, tests/scripts and tests/model; exit status 1 if
# any fails.
#
#   tclsh tests/all.tcl [tcltest options]
#
# The files run in this interpreter (they share its globals, so this file keeps to ::testroot
# and ::bydir), and a closing line "tests: N passed, M failed" sums them.

package require Tcl 8.6
package require tcltest 2.5

set ::testroot [file dirname [file normalize [info script]]]
# The counts of each test directory.  In one process tcltest's counts add up over the files of a
# runAllTests and are reset only after its last cleanupTests, which calls this hook like every
# test file's does: the last value set for a directory is its total.
set ::bydir [dict create]
proc tcltest::cleanupTestsHook {} {
    foreach k {Total Passed Skipped Failed} {
        dict set ::bydir [tcltest::testsDirectory] $k $tcltest::numTests($k)
    }
}
set bad 0
foreach dir {trim benches scripts model} {
    tcltest::configure -testdir [file join $::testroot $dir] -singleproc 1
    tcltest::configure {*}$argv
    if {[tcltest::runAllTests]} {
        set bad 1
    }
}
set sum [dict create Total 0 Passed 0 Skipped 0 Failed 0]
dict for {dir counts} $::bydir {
    dict for {k n} $counts {
        dict incr sum $k $n
    }
}
puts "tests: [dict get $sum Passed] passed, [dict get $sum Failed] failed"
exit [expr {($bad || [dict get $sum Failed] > 0 || [dict get $sum Total] == 0) ? 1 : 0}]
