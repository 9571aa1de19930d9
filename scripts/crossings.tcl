#!/usr/bin/env tclsh
# usage, from the project's root: tclsh scripts/crossings.tcl [corner ...]
source [file join [file dirname [info script]] readers.tcl]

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
        lassign [read_crossing $bench $corner $out] figures rows failures
        incr failed $failures
        puts "| $corner | $bench | [join $figures {; }] | [join $rows {; }] |"
    }
}
puts ""
puts "$failed missed rows or failed runs"
