#!/usr/bin/env tclsh
# usage, from the project's root: tclsh scripts/crossings.tcl [corner ...]

set config benches/records.toml
set benches {vref stab psrr startup ron headroom}
set corners {ss_cold ff_lowv_hot ss_lowr_cold ss_lowr_hot ff_highr_cold ff_highr_hot}
if {$argc > 0} {
    set corners $argv
}

puts "| corner | bench | figures | rows |"
puts "|---|---|---|---|"
set failed 0
foreach corner $corners {
    foreach bench $benches {
        # signoff sim exits non-zero when a row is missed: the printed lines carry the verdicts
        catch {exec signoff sim $config $bench --corner $corner 2>@1} out
        set figures {}
        set rows {}
        foreach line [split $out \n] {
            if {[regexp "^$bench $corner\[^:\]*: (.*)\$" $line - text]} {
                # a failed run prints its error where the figures stand
                if {![regexp {^[A-Za-z0-9_]+=} $text]} {
                    incr failed
                }
                lappend figures $text
            } elseif {[regexp {^row (\S+), ([a-z ]+?)( on the schematic)?[:;(]} $line - row verdict]} {
                regexp {: ([-0-9.eE+]+)} $line - value
                lappend rows "$row $verdict[expr {[info exists value] ? " ($value)" : ""}]"
                unset -nocomplain value
                if {$verdict ne "met"} {
                    incr failed
                }
            }
        }
        if {![llength $figures] || ![llength $rows]} {
            lappend figures "no figures or rows: [string range [string map {\n " "} $out] 0 300]"
            incr failed
        }
        puts "| $corner | $bench | [join $figures {; }] | [join $rows {; }] |"
    }
}
puts ""
puts "$failed missed rows or failed runs"
