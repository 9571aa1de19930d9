#!/usr/bin/env tclsh
# Run from the project's root: tclsh scripts/noise_breakdown.tcl [corner]
source [file join [file dirname [info script]] readers.tcl]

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

lassign [read_noise_parts $text] total devices
if {$total eq "" || ![dict size $devices]} {
    puts stderr "noise breakdown: $path has no onoise_total or no device entries"
    exit 1
}

# by device, and by block (the instance path under xdut)
lassign [noise_blocks $devices] power blocks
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
