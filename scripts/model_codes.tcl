#!/usr/bin/env tclsh
# usage, from the project's root: tclsh scripts/model_codes.tcl [corner ...]
package require Tcl 8.6

set corners {tt ss_cold ff_hot}
if {$argc > 0} {
    set corners $argv
}
set out build/signoff/model-codes
set osdi build/model/bgr.osdi
set C0 888

proc fail {message} {
    puts stderr "model-codes: $message"
    exit 1
}

proc readfile {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# FIT AND AGREEMENT AT EACH CORNER
# The model bench fits the model at each corner and compares it with the transistors at codes 0,
# 128 and 255; only tt is a row, the other corners are recorded here.
if {[catch {exec signoff sim signoff/bandgap.toml model --corner [join $corners ,] -j 3 --out $out 2>@1} sim]} {
    # a missed row also exits non-zero: the figures below decide
    puts stderr "model-codes: signoff sim exited non-zero"
}
puts $sim

# ALL 256 CODES ON THE MODEL
# One deck per corner with the card that the bench fitted there: Vref from -40 to 125 C in 1 C
# steps at every code, its end-point TC and box TC.
proc model_sweep {corner card} {
    global out osdi
    set deck [file join $out codes_$corner.sp]
    set f [open $deck w]
    puts $f "* model-codes: every code on the model fitted at $corner"
    puts $f $card
    for {set i 0} {$i < 8} {incr i} {
        puts $f "vp$i t$i 0 0"
    }
    puts $f "vdd vdd 0 [dict get {tt 1.8 ss_cold 1.71 ff_hot 1.98} $corner]"
    puts $f "nmodel vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgrm"
    puts $f "cload vref 0 10p"
    puts $f ".control"
    puts $f "pre_osdi [file normalize $osdi]"
    puts $f "set numdgt=12"
    for {set code 0} {$code < 256} {incr code} {
        for {set i 0} {$i < 8} {incr i} {
            puts $f "alter vp$i dc=[expr {($code >> $i) & 1 ? [dict get {tt 1.8 ss_cold 1.71 ff_hot 1.98} $corner] : 0}]"
        }
        puts $f "dc temp -40 125 1"
        puts $f "let vlo = v(vref)\[0\]\nlet vmid = v(vref)\[67\]\nlet vhi = v(vref)\[165\]"
        puts $f "let vmax = vecmax(v(vref))\nlet vmin = vecmin(v(vref))"
        puts $f "echo \"code $code\"\nprint vlo vmid vhi vmax vmin"
    }
    puts $f ".endc\n.end"
    close $f
    if {[catch {exec ngspice -b $deck 2> [file join $out codes_$corner.err]} log]} {
        fail "ngspice failed on $deck: $log"
    }
    if {[regexp -line {^.*Error.*$} $log line] || [regexp -line {^.*Error.*$} [readfile [file join $out codes_$corner.err]] line]} {
        fail "$deck: $line"
    }
    set rows [dict create]
    foreach {- code lo mid hi mx mn} [regexp -all -inline -line \
            {^code (\d+)\nvlo = (\S+)\nvmid = (\S+)\nvhi = (\S+)\nvmax = (\S+)\nvmin = (\S+)$} $log] {
        foreach v [list $lo $mid $hi $mx $mn] {
            if {![string is double -strict $v]} {
                fail "$corner, code $code: \"$v\" is not a number"
            }
        }
        dict set rows $code [list $lo $mid $hi $mx $mn]
    }
    if {[dict size $rows] != 256} {
        fail "$corner: [dict size $rows] of 256 codes came back"
    }
    return $rows
}

puts ""
puts "| corner | model vs transistors, codes 0/128/255 (mV) | S(code) model - transistors at 0/128/255 (mV) | TC0, TC255 | step max | step min (at code) | procedure's code | box TC there |"
puts "|---|---|---|---|---|---|---|---|"
set failed 0
foreach corner $corners {
    set run [file join $out spec model $corner]
    set card [readfile [file join $run bgr_model.card]]
    set err {}
    set sdiff {}
    foreach code {0 128 255} {
        set tr {}
        set md {}
        foreach side {transistors model} {
            set rows {}
            foreach line [split [string trim [readfile [file join $run ${side}_$code.txt]]] \n] {
                lappend rows [lindex $line 1]
            }
            if {[llength $rows] != 34} {
                fail "$corner: ${side}_$code.txt has [llength $rows] points"
            }
            set $side $rows
        }
        set e 0.0
        foreach a $transistors b $model {
            if {abs($b - $a) > abs($e)} {
                set e [expr {$b - $a}]
            }
        }
        lappend err [format %.3f [expr {1000 * $e}]]
        set st [expr {[lindex $transistors end] - [lindex $transistors 0]}]
        set sm [expr {[lindex $model end] - [lindex $model 0]}]
        lappend sdiff [format %.3f [expr {1000 * ($sm - $st)}]]
    }

    set rows [model_sweep $corner $card]
    set tcs {}
    for {set code 0} {$code < 256} {incr code} {
        lassign [dict get $rows $code] lo mid hi
        lappend tcs [expr {1e6 * ($hi - $lo) / ($mid * 165.0)}]
    }
    set dir [expr {[lindex $tcs 255] > [lindex $tcs 0] ? 1 : -1}]
    set smax 0.0
    set smin 1e9
    for {set code 0} {$code < 255} {incr code} {
        set step [expr {[lindex $tcs [expr {$code + 1}]] - [lindex $tcs $code]}]
        if {abs($step) > $smax} {
            set smax [expr {abs($step)}]
        }
        if {$step * $dir < $smin} {
            set smin [expr {$step * $dir}]
            set at [expr {$code + 1}]
        }
    }

    # the production procedure on the model's readings at codes 0 and 255
    set readings [file join $out readings_$corner.txt]
    set f [open $readings w]
    puts $f "# code temp_C vref_V, from the model fitted at $corner"
    foreach code {0 255} {
        lassign [dict get $rows $code] lo mid hi
        puts $f "$code -40 $lo\n$code 27 $mid\n$code 125 $hi"
    }
    close $f
    if {[catch {exec tclsh trim/trim.tcl -c0 $C0 $readings 2>@1} res] || ![regexp -line {^code = (\d+)$} $res - code]} {
        puts "| $corner | [join $err /] | [join $sdiff /] | | | | the procedure found no code: $res | |"
        incr failed
        continue
    }
    lassign [dict get $rows $code] lo mid hi mx mn
    set box [expr {1e6 * ($mx - $mn) / ($mid * 165.0)}]
    puts [format "| %s | %s | %s | %.1f, %.1f | %.2f | %.2f (%d) | %d | %.2f |" $corner [join $err /] [join $sdiff /] \
        [lindex $tcs 0] [lindex $tcs 255] $smax $smin $at $code $box]
}
exit [expr {$failed > 0}]
