#!/usr/bin/env tclsh
# usage, from the project's root: tclsh scripts/mc_breakdown.tcl [build folder [groups]]

set groups {
    ctat_copies {bgr_ctat {xmm xmmc xmd xmdc xmr xmrc xrsm* xrsd* xrsr*}}
    q3_copy {bgr_ctat {xm3 xm3c}}
    ptat_copies {bgr_ptat {xmm xmmc xma xmac xmb xmbc xmp xmpc xrsm* xrsa* xrsb* xrsp*}}
    ptat_stage2 {bgr_ptat {xmcs xrs[0-9]* xrz*}}
    pair1 {bgr_amp {xm1 xm2}}
    pair2 {bgr_amp {xm3 xm4}}
    amp_load {bgr_amp {xmn_d xmn_o xrl_*}}
    amp_tails {bgr_amp {xmt1 xmt2}}
    resistors {bgr_res * bgr_trimbit *}
    ctat_ota {bgr_ctat {xmc1 xmc2 xrdg1* xrdg2* xmln xmlo xrlc1* xrlc2* xmcs xrsc*}}
    pnp_q1 {bgr_pnp {xq1_*}}
    pnp_q2 {bgr_pnp {xq2_*}}
    pnp_q3 {bgr_pnp {xq3_*}}
    bias {bgr_bias *}
}
set samples 30
set root [pwd]
set out [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/mc-breakdown"}]]
# a second argument replaces the groups (name {cell {instance patterns} ...} ...)
if {$argc > 1} {
    set groups [lindex $argv 1]
}

source [file join [file dirname [info script]] project_copy.tcl]
source [file join [file dirname [info script]] readers.tcl]

# The kit's mismatch switch is global, so a group is measured alone by giving every other device
# mult = 1e12 in a copy of the netlists: in the kit's subcircuits mult only divides the mismatch
# terms, so it silences them and changes nothing else.
proc silence {members cell line} {
    if {![regexp {^(x\S+)\s.*\ssky130_fd_pr__} $line - inst]} {
        return $line
    }
    foreach {mcell patterns} $members {
        foreach pattern $patterns {
            if {$mcell eq $cell && [string match $pattern $inst]} {
                return $line
            }
        }
    }
    return "$line mult=1e12"
}

# sigma/mean of the mc bench's samples, from signoff's values table
proc spread {dir} {
    global samples
    set log [file join $dir sim.log]
    # signoff sim exits non-zero on a missed row, which is the usual case here: the values table
    # it writes is what counts, and a run that wrote none fails below
    catch {exec signoff sim signoff/bandgap.toml mc --corner tt --samples $samples --schematic -j 2 >& $log}
    if {![file exists [file join $dir build signoff bandgap.sim.mc spec values.csv]]} {
        error "signoff sim wrote no values table in $dir (see $log)"
    }
    set f [open [file join $dir build signoff bandgap.sim.mc spec values.csv]]
    set text [read $f]
    close $f
    return [read_spread $text $samples $dir]
}

# every cell loud, the kit's whole mismatch
set all {}
foreach path [glob [file join $root spice *.spice]] {
    lappend all [cell_of $path] *
}
set rows {}
foreach {name spec} [list all $all {*}$groups] {
    set dir [file join $out $name]
    project_copy $dir [list silence $spec]
    set cwd [pwd]
    cd $dir
    set s [spread $dir]
    cd $cwd
    lappend rows $name $s
    puts [format "%-12s %6.3f %%" $name [expr {100 * $s}]]
}
set sum 0
foreach {name s} [lrange $rows 2 end] {
    set sum [expr {$sum + $s * $s}]
}
puts [format "%-12s %6.3f %%  (root-sum-square of the groups)" rss [expr {100 * sqrt($sum)}]]
