#!/usr/bin/env tclsh
# Run from the project's root: tclsh scripts/noise_units.tcl [build folder [candidate names]]
source [file join [file dirname [info script]] project_copy.tcl]
source [file join [file dirname [info script]] readers.tcl]

# name, pnp unit, Q1, Q2 and Q3 unit counts, pair 2's tail units, then w3, kp and kc (the copy
# ratios that centre code 128).  w3 keeps Q3 at Q1's unit density: 1.4*Q3*24/Q1.
set candidates {
    present       W3p40L3p40  24 1 1  3  1.4   0.9725 2.187
    big_q3x4      W3p40L3p40  24 1 4  3  5.6   0.9725 2.187
    big_q3x8      W3p40L3p40  24 1 8  3  11.2  0.9725 2.187
    small_2       W0p68L0p68  48 2 2  5  1.4   0.8568 2.2334
    small_4       W0p68L0p68  96 4 4  5  1.4   0.8568 2.2334
    small_6       W0p68L0p68 144 6 4  5  0.933 0.8568 2.2334
    small_8       W0p68L0p68 192 8 4  5  0.7   0.8568 2.2334
}
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/noise-units"}]]
set wanted [expr {$argc > 1 ? [lindex $argv 1] : {}}]
set script_dir [file normalize [file dirname [info script]]]

# bgr_pnp with every unit its own instance
proc pnp_netlist {unit q1 q2 q3} {
    set device sky130_fd_pr__pnp_05v5_$unit
    set text ".subckt bgr_pnp e1 vb e3 vss\n"
    foreach {prefix node count} [list xq2 vb $q2 xq3 e3 $q3 xq1 e1 $q1] {
        for {set i 1} {$i <= $count} {incr i} {
            append text [format "%s_%02d vss vss %s %s\n" $prefix $i $node $device]
        }
    }
    append text ".ends bgr_pnp\n"
}

proc set_defaults {itail2 w3 kp kc cell line} {
    if {![string match .subckt* $line]} {
        return $line
    }
    switch $cell {
        bgr_amp {regsub {itail2=\S+} $line itail2=$itail2 line}
        bgr_ctat {regsub {w3=\S+} $line w3=$w3 line; regsub {kc=\S+} $line kc=$kc line}
        bgr_ptat {regsub {kp=\S+} $line kp=$kp line}
    }
    return $line
}

# run a record script inside a copy; its printed lines are the result
proc record {dir args} {
    set cwd [pwd]
    cd $dir
    set failed [catch {exec tclsh {*}$args 2>@1} text]
    cd $cwd
    if {$failed} {
        error "[file tail [lindex $args 0]] failed in $dir: $text"
    }
    return $text
}

puts "| candidate | unit | Q1, Q2, Q3 | tail 2 | noise (uV rms) | pnp share of noise power | sigma/mean, all | pnp alone |"
puts "|---|---|---|---|---|---|---|---|"
foreach {name unit q1 q2 q3 itail2 w3 kp kc} $candidates {
    if {[llength $wanted] && $name ni $wanted} continue
    set dir [file join $out $name]
    project_copy $dir [list set_defaults $itail2 $w3 $kp $kc]
    set f [open [file join $dir spice bgr_pnp.spice] w]
    puts -nonewline $f [pnp_netlist $unit $q1 $q2 $q3]
    close $f

    lassign [read_noise_summary [record $dir [file join $script_dir noise_breakdown.tcl] tt]] total pnp_share
    lassign [read_mc_summary [record $dir [file join $script_dir mc_breakdown.tcl] [file join $dir mc] {pnp {bgr_pnp *}}]] all pnp
    puts [format "| %s | %s | %d, %d, %d | %d | %.1f | %.1f %% | %.3f %% | %.3f %% |" \
        $name $unit $q1 $q2 $q3 $itail2 $total $pnp_share $all $pnp]
}
