# Run ngspice on decks for a command bench, all at once, one process (one thread) a deck, and return
# what each printed.  Notes arrive on stderr at any moment, so they go to their own file and stay out
# of the printed records; an error in either stream, or a failed run, stops the bench.
proc ngspice_parallel {bench decks} {
    set runs {}
    set ::ngspice_running 0
    foreach deck $decks {
        if {[catch {open "|ngspice -b $deck 2> [file rootname $deck].err" r} run]} {
            puts stderr "$bench: ngspice failed on [file tail $deck]: $run"
            exit 1
        }
        fconfigure $run -blocking 0
        set ::ngspice_output($run) ""
        fileevent $run readable [list ngspice_read $run]
        incr ::ngspice_running
        lappend runs $run
    }
    while {$::ngspice_running > 0} {
        vwait ::ngspice_running
    }

    set outputs {}
    foreach deck $decks run $runs {
        if {$::ngspice_failed($run)} {
            puts stderr "$bench: ngspice failed on [file tail $deck]: $::ngspice_error($run)"
            exit 1
        }
        set base [file rootname $deck]
        set f [open $base.log w]
        puts -nonewline $f $::ngspice_output($run)
        close $f
        foreach path [list $base.log $base.err] {
            set f [open $path]
            set text [read $f]
            close $f
            if {[regexp -line {^.*Error.*$} $text line]} {
                puts stderr "$bench: [file tail $deck]: $line"
                exit 1
            }
        }
        lappend outputs $::ngspice_output($run)
    }
    return $outputs
}

# collects one run's output as it comes, so that no run waits on a full pipe
proc ngspice_read {run} {
    append ::ngspice_output($run) [read $run]
    if {[eof $run]} {
        fileevent $run readable {}
        fconfigure $run -blocking 1
        set ::ngspice_failed($run) [catch {close $run} ::ngspice_error($run)]
        incr ::ngspice_running -1
    }
}

proc ngspice_run {bench deck} {
    return [lindex [ngspice_parallel $bench [list $deck]] 0]
}
