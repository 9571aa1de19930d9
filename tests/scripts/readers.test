# readers.test -- tests of scripts/readers.tcl, the record scripts' readers of `signoff sim` output
# and of ngspice's noise summary.
#
# The inputs are written in the form those tools print (tests/cases/readers and the strings below),
# with figures chosen so that every expected value is known beforehand.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts readers.tcl]

proc case_text {name} {
    set f [open [file join $::root tests cases readers $name]]
    set text [read $f]
    close $f
    return $text
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

# CROSSINGS
test crossing-met {three runs and two met rows: every figure, the rows with their values, no failure} -body {
    lassign [read_crossing vref ss_cold [case_text sim_vref.txt]] figures rows failures
    list [llength $figures] [lindex $figures 0] $rows $failures
} -result {3 {vref_v=1.0028, vref_float_v=1.0028} {{vref_corners met (1.0028)} {vref_float met (1.0028)}} 0}

test crossing-failed {a failed run, a row not measured and a missed row: three failures, the run's error standing as its figures} -body {
    lassign [read_crossing startup ss_cold [case_text sim_startup_failed.txt]] figures rows failures
    list [llength $figures] [string match "ngspice: Error*" [lindex $figures 1]] [lindex $rows 1] $failures
} -result {2 1 {startup_end_level missed (1.5)} 3}

test crossing-not-measured-value {a row that is not measured shows no value} -body {
    lassign [read_crossing startup ss_cold [case_text sim_startup_failed.txt]] figures rows failures
    lindex $rows 0
} -result {startup not measured}

test crossing-other-bench {lines of another bench are neither figures nor failures of this one} -body {
    lassign [read_crossing stab ss_cold [case_text sim_vref.txt]] figures rows failures
    list [llength $figures] [string match "no figures or rows: *" [lindex $figures 0]] $failures
} -result {1 1 1}

test crossing-no-output {signoff stopped before any run: one failure, its message as the figures} -body {
    lassign [read_crossing vref ss_cold "SIGNOFF ERROR: there is no bench vref"] figures rows failures
    list $figures $rows $failures
} -result {{{no figures or rows: SIGNOFF ERROR: there is no bench vref}} {} 1}

test crossing-no-rows {figures but no row line: a failure} -body {
    lassign [read_crossing vref ss_cold "vref ss_cold temp=27: vref_v=1.0025"] figures rows failures
    list [llength $figures] $failures
} -result {2 1}

test crossing-empty {no output at all: a failure} -body {
    lindex [read_crossing vref ss_cold ""] 2
} -result 1

# MISMATCH SPREAD
test spread-read {the value of vref_untrimmed_spread over 30 samples at tt} -body {
    read_spread [case_text values_mc.csv] 30 pair1
} -result 0.012606203943169187

test spread-samples {a run over 20 samples, 30 asked for: an error} -body {
    set text [string map {"of 30 samples" "of 20 samples"} [case_text values_mc.csv]]
    list [catch {read_spread $text 30 pair1} msg] $msg
} -result {1 {pair1: 20 samples, not 30}}

test spread-missing {no vref_untrimmed_spread row: an error} -body {
    list [catch {read_spread "row,where,value,unit,netlist\n" 30 pair1} msg] $msg
} -result {1 {no vref_untrimmed_spread in pair1's values.csv}}

test spread-garbled {a value that is not a number: an error} -body {
    set text [string map {0.012606203943169187 nan} [case_text values_mc.csv]]
    catch {read_spread $text 30 pair1}
} -result 1

test spread-other-corner {the row at another corner than tt: an error} -body {
    set text [string map {{"tt, } {"ss_cold, }} [case_text values_mc.csv]]
    catch {read_spread $text 30 pair1}
} -result 1

# NOISE SUMMARY (devices of 3, 4 and 12 uV and two noiseless resistor bodies: 13 uV in all)
test noise-read {the devices' own totals and nothing else (an rbpb source is no device)} -body {
    lassign [read_noise_parts [case_text noise_parts.txt]] total devices
    list $total [lsort [dict keys $devices]]
} -result {1.3000000000e-05 {m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt q.xdut.xcore.xpnp.xq1_01.qsky130_fd_pr__pnp_05v5_w3p40l3p40 r.xdut.xptat.xrz.rbody r.xdut.xptat.xrz.rhead}}

test noise-read-values {the output total and the devices' own totals, not the input-referred ones} -body {
    lassign [read_noise_parts [case_text noise_parts.txt]] total devices
    set out [list $total]
    foreach name {m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8 m.xdut.xcore.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt
            q.xdut.xcore.xpnp.xq1_01.qsky130_fd_pr__pnp_05v5_w3p40l3p40 r.xdut.xptat.xrz.rbody} {
        lappend out [dict get $devices $name]
    }
    return $out
} -result {1.3000000000e-05 3.0000000000e-06 4.0000000000e-06 1.2000000000e-05 0.0000000000e+00}

test noise-read-sources {no flicker, channel, gate, terminal-resistance or thermal source is taken as a device} -body {
    lassign [read_noise_parts [case_text noise_parts.txt]] total devices
    set found {}
    foreach name [dict keys $devices] {
        if {[regexp {[._](1overf|id|ig[bds]|r[dgs]|ib|ic|rb|rc|re|thermal)$} $name]} {
            lappend found $name
        }
    }
    return $found
} -result {}

test noise-blocks {powers by block under xdut, and their sum, 13 uV squared} -body {
    lassign [read_noise_parts [case_text noise_parts.txt]] total devices
    lassign [noise_blocks $devices] power blocks
    set out [list [near $power 169e-12 1e-16]]
    foreach {block expected} {xbias 9e-12 xcore.xamp 16e-12 xcore.xpnp 144e-12 xptat 0} {
        lappend out [near [dict get $blocks $block] $expected 1e-16]
    }
    lappend out [dict size $blocks]
} -result {1 1 1 1 1 4}

test noise-no-total {no onoise_total line: the total reads empty} -body {
    set text [regsub -line -all {^onoise_total = .*$} [case_text noise_parts.txt] {}]
    lindex [read_noise_parts $text] 0
} -result {}

test noise-input-only {only input-referred lines: no total and no device} -body {
    lassign [read_noise_parts "inoise_total = 0.1\ninoise_total.m.xdut.xbias.xmn1.m = 0.09\n"] total devices
    list $total [dict size $devices]
} -result {{} 0}

test noise-garbled-total {an onoise_total line without a value: the total reads empty} -body {
    lindex [read_noise_parts "onoise_total = \nonoise_total.m.xdut.xbias.xmn1.m = 3e-06\n"] 0
} -result {}

test noise-outside-dut {a device outside xdut is not added to the block read before it} -body {
    set text "onoise_total = 5e-06\nonoise_total.m.xdut.xbias.xmn1.m = 3e-06\nonoise_total_r.xdrv.r0 = 4e-06\n"
    lassign [read_noise_parts $text] total devices
    lassign [noise_blocks $devices] power blocks
    near [dict get $blocks xbias] 9e-12 1e-16
} -result 1

# START-UP FIGURES
test startup-read {each figure at each temperature of the nominal runs} -body {
    set text [case_text sim_startup_tt.txt]
    set out {}
    foreach figure {t_settle_us t_bias_us end_err_pct} {
        foreach temp {-40 125} {
            lappend out [startup_figure $text tt $temp $figure]
        }
    }
    return $out
} -result {54.8 54 4.5 3.9 0.00031 1.2e-05}

test startup-failed-run {a run that printed an error: "no run" at that temperature only} -body {
    set text [case_text sim_startup_failed.txt]
    list [startup_figure $text ss_cold -40 t_settle_us] [startup_figure $text ss_cold 125 t_settle_us]
} -result {61.9 {no run}}

test startup-other-corner {no line at the corner asked for: "no run"} -body {
    startup_figure [case_text sim_startup_tt.txt] ss_cold -40 t_settle_us
} -result {no run}

test startup-none {a figure printed as none: "no run"} -body {
    startup_figure "startup tt temp=-40: vref_dc_v=1.0002, t_settle_us=none" tt -40 t_settle_us
} -result {no run}

test startup-mismatch-first {the mismatch runs' line printed first does not stand in for the nominal run} -body {
    set lines [split [string trim [case_text sim_startup_tt.txt]] \n]
    set text [join [list [lindex $lines 2] {*}[lrange $lines 0 1]] \n]
    startup_figure $text tt -40 t_settle_us
} -result 54.8

# RECORD SUMMARIES (scripts/noise_units.tcl reads what the breakdown scripts print)
test noise-summary {the total and the pnp array's share of the power} -body {
    read_noise_summary [case_text noise_breakdown_out.txt]
} -result {13.00 85.2}

test noise-summary-no-pnp {no pnp block in the table: an error} -body {
    set text [regsub -line {^\| xcore\.xpnp .*$} [case_text noise_breakdown_out.txt] {}]
    catch {read_noise_summary $text}
} -result 1

test noise-summary-failed {a failed breakdown prints no total: an error} -body {
    catch {read_noise_summary "noise breakdown: no build/signoff/records.sim.noise_parts/spec"}
} -result 1

test mc-summary {the spread with every device's mismatch and with the pnp array's alone} -body {
    read_mc_summary [case_text mc_breakdown_out.txt]
} -result {0.362 0.149}

test mc-summary-rss-only {the root-sum-square line is no group: without the pnp line, an error} -body {
    set text [regsub -line {^pnp .*$} [case_text mc_breakdown_out.txt] {}]
    catch {read_mc_summary $text}
} -result 1

test vref-points {Vref at -40, 27 and 125 C from the log's order -40, 125, 27; vref27_v is not a fourth} -body {
    read_vref_points [case_text vref_log.txt]
} -result {0.99100 1.00000 1.00300}

test vref-points-missing {a log that stops after two operating points: an error} -body {
    set text [regsub -line {^vref_v = 1\.00000$} [case_text vref_log.txt] {}]
    catch {read_vref_points $text}
} -result 1

cleanupTests
