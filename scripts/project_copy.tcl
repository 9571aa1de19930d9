# project_copy DIR EDIT: a copy of the project's benches, signoff, trim and spice folders in DIR,
# with every line of spice/*.spice passed through the command prefix EDIT as `EDIT cell line`
# (cell: the file's .subckt name), which returns the line to write.

proc cell_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line {^\.subckt\s+(\S+)} $text - cell]} {
        error "$path: no .subckt line"
    }
    return $cell
}

proc project_copy {dir edit} {
    set root [pwd]
    file delete -force $dir
    file mkdir $dir
    foreach sub {benches signoff trim layout} {
        if {[file exists [file join $root $sub]]} {
            file copy [file join $root $sub] [file join $dir $sub]
        }
    }
    file mkdir [file join $dir spice]
    foreach path [glob [file join $root spice *]] {
        set target [file join $dir spice [file tail $path]]
        if {[file extension $path] ne ".spice"} {
            file copy $path $target
            continue
        }
        set cell [cell_of $path]
        set f [open $path]
        set lines [split [read $f] \n]
        close $f
        set out {}
        foreach line $lines {
            lappend out [{*}$edit $cell $line]
        }
        set f [open $target w]
        puts -nonewline $f [join $out \n]
        close $f
    }
}
