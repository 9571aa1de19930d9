# Run ngspice on a deck for a command bench and return what it printed.  Notes arrive on stderr at
# any moment, so they go to their own file and stay out of the printed records; an error in either
# stream, or a failed run, stops the bench.
proc ngspice_run {bench deck} {
    set base [file rootname $deck]
    if {[catch {exec ngspice -b $deck > $base.log 2> $base.err} err]} {
        puts stderr "$bench: ngspice failed on [file tail $deck]: $err"
        exit 1
    }
    set out ""
    foreach path [list $base.log $base.err] {
        set f [open $path]
        set text [read $f]
        close $f
        if {[regexp -line {^.*Error.*$} $text line]} {
            puts stderr "$bench: [file tail $deck]: $line"
            exit 1
        }
        if {$path eq "$base.log"} {
            set out $text
        }
    }
    return $out
}
