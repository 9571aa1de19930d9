#!/usr/bin/env tclsh
# Runs each block's shortest benches at the crossings of benches/records.toml and prints one
# markdown table row per bench and corner: the figures and signoff's verdict on each row.
# Run from the project's root: tclsh scripts/crossings.tcl [corner ...]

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
                lappend figures $text
            } elseif {[regexp {^row (\S+), (met|missed)[^:]*: (\S+)} $line - row verdict value]} {
                lappend rows "$row $verdict ($value)"
                if {$verdict eq "missed"} {
                    incr failed
                }
            }
        }
        if {![llength $figures]} {
            set figures [list "no figures: [string range [string map {\n " "} $out] 0 300]"]
            incr failed
        }
        puts "| $corner | $bench | [join $figures {; }] | [join $rows {; }] |"
    }
}
puts ""
puts "$failed missed rows or failed runs"
