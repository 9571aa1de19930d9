#!/usr/bin/env tclsh
# Run from the project's root: tclsh scripts/noise_units.tcl [units|tails|all [build folder]]
source [file join [file dirname [info script]] project_copy.tcl]
source [file join [file dirname [info script]] readers.tcl]

# name, pnp unit, Q1, Q2 and Q3 unit counts, pair 2's tail units.  Q3 stays at Q1's unit density,
# so w3 = 1.4*Q3*24/Q1.
set candidates {
    present   W3p40L3p40  24 1 1  3
    big_q3x4  W3p40L3p40  24 1 4  3
    big_q3x8  W3p40L3p40  24 1 8  3
    small_2   W0p68L0p68  48 2 2  5.5
    small_4   W0p68L0p68  96 4 4  5.5
    chosen    W0p68L0p68  96 4 8  5.5
    small_6   W0p68L0p68 144 6 4  5.5
    small_8   W0p68L0p68 192 8 4  5.5
}
# the chosen array, for the sweep of pair 2's tail
set chosen {W0p68L0p68 96 4 8}
set tails {3 4 5 5.5 6}
set corners {tt ss_cold ff_hot}

set part [expr {$argc > 0 ? [lindex $argv 0] : "all"}]
set out [file normalize [expr {$argc > 1 ? [lindex $argv 1] : "build/noise-units"}]]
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

# a copy of the project with the array, pair 2's tail and the copy ratios given
proc candidate {dir unit q1 q2 q3 itail2 kp kc} {
    set w3 [expr {1.4 * $q3 * 24.0 / $q1}]
    project_copy $dir [list set_defaults $itail2 $w3 $kp $kc]
    set f [open [file join $dir spice bgr_pnp.spice] w]
    puts -nonewline $f [pnp_netlist $unit $q1 $q2 $q3]
    close $f
}

# one bench at one corner in a copy, on the schematic; returns the printed figures
proc bench {dir config bench corner args} {
    set cwd [pwd]
    cd $dir
    # a missed row makes signoff sim exit non-zero; its printed lines carry the figures
    catch {exec signoff sim $config $bench --corner $corner --schematic -j 1 --out build/$bench.$corner {*}$args 2>@1} text
    cd $cwd
    # a failed run prints its error where the figures stand
    if {![regexp -line "^$bench $corner\[^:\]*: (.*)\$" $text - figures] || ![regexp {^[A-Za-z0-9_]+=} $figures]} {
        error "$bench at $corner in $dir: [string range $text 0 300]"
    }
    return $figures
}

proc figure {text name} {
    if {![regexp "\\m$name=(\[-0-9.eE+\]+)" $text - value]} {
        error "no $name in: $text"
    }
    return $value
}

# Vref at -40, 27 and 125 C at tt, from the vref bench's log in a copy
proc vref_points {dir} {
    bench $dir signoff/bandgap.toml vref tt
    set f [open [file join $dir build vref.tt spec vref tt run.log]]
    set text [read $f]
    close $f
    return [read_vref_points $text]
}

# kp and kc that put code 128 on zero end-point TC at tt with Vref = 1 V at 27 C.  Vref is
# kp*A(T) + kc*B(T) (the P and K_C copies are kp and kc times a unit copy), so two runs give A
# and B.
proc centre {dir unit q1 q2 q3 itail2} {
    set kp0 0.9725
    set kc0 2.187
    candidate $dir.a $unit $q1 $q2 $q3 $itail2 $kp0 $kc0
    candidate $dir.b $unit $q1 $q2 $q3 $itail2 [expr {1.1 * $kp0}] $kc0
    lassign [vref_points $dir.a] a(cold) a(mid) a(hot)
    lassign [vref_points $dir.b] b(cold) b(mid) b(hot)
    foreach t {cold mid hot} {
        set A($t) [expr {($b($t) - $a($t)) / (0.1 * $kp0)}]
        set B($t) [expr {($a($t) - $kp0 * $A($t)) / $kc0}]
    }
    set dA [expr {$A(hot) - $A(cold)}]
    set dB [expr {$B(hot) - $B(cold)}]
    set kc [expr {1.0 / ($B(mid) - $A(mid) * $dB / $dA)}]
    set kp [expr {-$kc * $dB / $dA}]
    return [list [format %.4f $kp] [format %.4f $kc]]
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

# UNITS: noise and spread of each candidate, centred at tt
if {$part in {units all}} {
    puts "| candidate | unit | Q1, Q2, Q3 | tail 2 | kp, kc | noise (uV rms) | pnp share of noise power | sigma/mean, all | pnp alone |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach {name unit q1 q2 q3 itail2} $candidates {
        set dir [file join $out units $name]
        lassign [centre $dir $unit $q1 $q2 $q3 $itail2] kp kc
        candidate $dir $unit $q1 $q2 $q3 $itail2 $kp $kc
        lassign [read_noise_summary [record $dir [file join $script_dir noise_breakdown.tcl] tt]] total pnp_share
        lassign [read_mc_summary [record $dir [file join $script_dir mc_breakdown.tcl] [file join $dir mc] {pnp {bgr_pnp *}}]] all pnp
        puts [format "| %s | %s | %d, %d, %d | %s | %s, %s | %.1f | %.1f %% | %.3f %% | %.3f %% |" \
            $name $unit $q1 $q2 $q3 $itail2 $kp $kc $total $pnp_share $all $pnp]
    }
}

# TAILS: the chosen array with pair 2's tail swept, centred at tt for each tail
if {$part in {tails all}} {
    puts "\n| tail 2 | k | kp, kc | bow, mV (tt, ss_cold, ff_hot) | bow without the T*lnT term | trimmed TC, ppm/C (code) |"
    puts "|---|---|---|---|---|---|"
    foreach itail2 $tails {
        set dir [file join $out tails t$itail2]
        lassign [centre $dir {*}$chosen $itail2] kp kc
        candidate $dir {*}$chosen $itail2 $kp $kc
        set bows {}
        set offs {}
        set trims {}
        foreach corner $corners {
            # both decks sweep temperature themselves from 27 C
            lappend bows [format %.2f [figure [bench $dir signoff/bandgap.toml curvature $corner --at temp=27] bow_mv]]
            lappend offs [format %.2f [figure [bench $dir benches/records.toml curvature_off $corner --at temp=27] bow_mv]]
            set text [bench $dir signoff/bandgap.toml trim $corner]
            lappend trims "[format %.2f [figure $text tc_box_ppm]] ([figure $text trim_code])"
        }
        puts [format "| %s | %.3f | %s, %s | %s | %s | %s |" $itail2 [expr {$itail2 / 13.0}] $kp $kc \
            [join $bows ", "] [join $offs ", "] [join $trims ", "]]
    }
}
