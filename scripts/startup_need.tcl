#!/usr/bin/env tclsh
source [file join [file dirname [info script]] project_copy.tcl]
source [file join [file dirname [info script]] readers.tcl]

set config benches/records.toml
set corners {tt ss_cold ff_hot ff_lowv_hot ss_lowr_cold ss_lowr_hot ff_highr_cold ff_highr_hot}
if {$argc > 0} {
    set corners $argv
}
set out [file normalize build/startup-need]

# each case ties the gates of one start-up's devices to vss in a copy of the netlists
set cases {
    as_built {}
    no_bias_startup {bgr_bias {xmst xmstc}}
    no_core_startup {bgr_ptat {xmst xmtie} bgr_ctat {xmsw}}
}

proc disable {devices cell line} {
    global disabled
    foreach {dcell names} $devices {
        foreach name $names {
            if {$dcell eq $cell && [regexp "^$name (\\S+) (\\S+) (.*)\$" $line - drain gate rest]} {
                lappend disabled $dcell.$name
                return "$name $drain vss $rest"
            }
        }
    }
    return $line
}

puts "| case | corner | t_settle_us (-40, 125 C) | t_bias_us (-40, 125 C) | end_err_pct (-40, 125 C) |"
puts "|---|---|---|---|---|"
foreach {case devices} $cases {
    set dir [file join $out $case]
    # every named device must be found exactly once, or the case would run as built
    set disabled {}
    project_copy $dir [list disable $devices]
    set wanted {}
    foreach {dcell names} $devices {
        foreach name $names {
            lappend wanted $dcell.$name
        }
    }
    if {[lsort $disabled] ne [lsort $wanted]} {
        error "$case: disabled [lsort $disabled], wanted [lsort $wanted]"
    }
    set cwd [pwd]
    cd $dir
    foreach corner $corners {
        # a missed row makes signoff sim exit non-zero; its printed figures are what is read
        catch {exec signoff sim $config startup --corner $corner --schematic 2>@1} text
        set cells {}
        foreach figure {t_settle_us t_bias_us end_err_pct} {
            set values {}
            foreach temp {-40 125} {
                lappend values [startup_figure $text $corner $temp $figure]
            }
            lappend cells [join $values ", "]
        }
        puts "| $case | $corner | [join $cells { | }] |"
    }
    cd $cwd
}
