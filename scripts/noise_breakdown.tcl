#!/usr/bin/env tclsh
# Run from the project's root: tclsh scripts/noise_breakdown.tcl [corner]

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set path build/signoff/records.sim.noise_parts/spec/noise_parts/$corner/noise_parts.txt
# an earlier run's summary must not stand in for a failed one
file delete $path
# the schematic keeps the device names; the extracted core renumbers them
catch {exec signoff sim benches/records.toml noise_parts --corner $corner --schematic 2>@1} out
if {![file exists $path]} {
    puts stderr "noise breakdown: no $path\n$out"
    exit 1
}
set f [open $path]
set text [read $f]
close $f

# ngspice's noise2 plot: onoise_total, then one integrated rms value per device and per noise
# source of each device (suffixes such as _1overf or .id); only the devices' own totals are kept
set sources {1overf id igb igd igs rbdb rbsb rbps rbpd rg rs rd ib ic rb rc re thermal}
set total {}
set devices [dict create]
foreach line [split $text \n] {
    if {[regexp {^onoise_total = (\S+)$} $line - total]} {
        continue
    }
    if {![regexp {^onoise_total[._](\S+) = (\S+)$} $line - name value]} {
        continue
    }
    if {[regexp {[._]([a-z0-9]+)$} $name - tail] && $tail in $sources} {
        continue
    }
    dict set devices $name $value
}
if {$total eq "" || ![dict size $devices]} {
    puts stderr "noise breakdown: $path has no onoise_total or no device entries"
    exit 1
}

# by device, and by block (the instance path under xdut)
set power 0.0
set blocks [dict create]
foreach {name value} $devices {
    set power [expr {$power + $value * $value}]
    regexp {xdut\.(xcore\.x[^.]+|x[^.]+)} $name - block
    if {![dict exists $blocks $block]} {
        dict set blocks $block 0.0
    }
    dict set blocks $block [expr {[dict get $blocks $block] + $value * $value}]
}
puts [format "total %.2f uV rms (0.1 to 10 Hz, %s); root-sum-square of the devices %.2f uV" [expr {1e6 * $total}] $corner [expr {1e6 * sqrt($power)}]]
puts "\n| block | uV rms | share of power |\n|---|---|---|"
foreach {block p} [lsort -stride 2 -index 1 -real -decreasing $blocks] {
    puts [format "| %s | %.2f | %.1f %% |" $block [expr {1e6 * sqrt($p)}] [expr {100 * $p / $power}]]
}
puts "\n| device | uV rms | share of power |\n|---|---|---|"
set rank 0
foreach {name value} [lsort -stride 2 -index 1 -real -decreasing $devices] {
    if {[incr rank] > 15} break
    puts [format "| %s | %.2f | %.1f %% |" $name [expr {1e6 * $value}] [expr {100 * $value * $value / $power}]]
}
