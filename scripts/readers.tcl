# The record scripts' readers of `signoff sim` and ngspice output.

# read_crossing BENCH CORNER OUT: {figures rows failures} of one `signoff sim` run, OUT its output.
# A figure is the text after "BENCH CORNER ...:", a row "NAME VERDICT (VALUE)"; a failure is a
# failed run, a row that is not met, or no figures or no rows at all.
proc read_crossing {bench corner out} {
    set figures {}
    set rows {}
    set failures 0
    foreach line [split $out \n] {
        if {[regexp "^$bench $corner\[^:\]*: (.*)\$" $line - text]} {
            # a failed run prints its error where the figures stand
            if {![regexp {^[A-Za-z0-9_]+=} $text]} {
                incr failures
            }
            lappend figures $text
        } elseif {[regexp {^row (\S+), ([a-z ]+?)( on the schematic)?[:;(]} $line - row verdict]} {
            # a row that was not measured has no value, only signoff's count of runs
            if {$verdict ne "not measured"} {
                regexp {: ([-0-9.eE+]+)} $line - value
            }
            lappend rows "$row $verdict[expr {[info exists value] ? " ($value)" : ""}]"
            unset -nocomplain value
            if {$verdict ne "met"} {
                incr failures
            }
        }
    }
    if {![llength $figures] || ![llength $rows]} {
        lappend figures "no figures or rows: [string range [string map {\n " "} $out] 0 300]"
        incr failures
    }
    list $figures $rows $failures
}

# read_spread TEXT SAMPLES WHERE: vref_untrimmed_spread at tt from the text of signoff's
# values.csv; an error unless it is there over exactly SAMPLES samples.
proc read_spread {text samples where} {
    if {![regexp -line {^vref_untrimmed_spread,"tt, sigma/mean of (\d+) samples",([-0-9.eE+]+),} $text - n value]} {
        error "no vref_untrimmed_spread in $where's values.csv"
    }
    if {$n != $samples} {
        error "$where: $n samples, not $samples"
    }
    return $value
}

# read_noise_parts TEXT: {total devices} from ngspice's noise2 plot as `print all` writes it.
# onoise_total, then one integrated rms value per device and per noise source of each device
# (suffixes such as _1overf or .id); only the devices' own totals are kept, in a dict name -> value.
# total is "" when the file has none.
proc read_noise_parts {text} {
    set sources {1overf id igb igd igs rbdb rbsb rbps rbpd rbpb rg rs rd ib ic rb rc re thermal}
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
    list $total $devices
}

# noise_blocks DEVICES: {power blocks}, the devices' summed power and a dict block -> power, the
# block being the instance path under xdut.
proc noise_blocks {devices} {
    set power 0.0
    set blocks [dict create]
    foreach {name value} $devices {
        set power [expr {$power + $value * $value}]
        if {![regexp {xdut\.(xcore\.x[^.]+|x[^.]+)} $name - block]} {
            set block "outside xdut"
        }
        if {![dict exists $blocks $block]} {
            dict set blocks $block 0.0
        }
        dict set blocks $block [expr {[dict get $blocks $block] + $value * $value}]
    }
    list $power $blocks
}

# startup_figure TEXT CORNER TEMP FIGURE: the value of FIGURE that the startup bench printed at
# CORNER and TEMP in `signoff sim` output TEXT, or "no run".
proc startup_figure {text corner temp figure} {
    # the nominal run's line only: a mismatch line carries a word after the temperature
    if {[regexp "(?n)^startup $corner temp=$temp: \[^\\n\]*\\m$figure=(\[-0-9.eE+\]+)" $text - value]} {
        return $value
    }
    return "no run"
}

# read_noise_summary TEXT: {total pnp_share} from what scripts/noise_breakdown.tcl printed: the
# output noise in uV rms and the pnp array's share of the devices' power in %.  An error unless both
# are there.
proc read_noise_summary {text} {
    if {![regexp -line {^total ([-0-9.eE+]+) uV rms} $text - total]} {
        error "no total in the noise breakdown: [string range $text 0 200]"
    }
    if {![regexp -line {^\| xcore\.xpnp \| [-0-9.eE+]+ \| ([-0-9.eE+]+) %} $text - share]} {
        error "no pnp array in the noise breakdown: [string range $text 0 200]"
    }
    list $total $share
}

# read_mc_summary TEXT: {all pnp} from what scripts/mc_breakdown.tcl printed with the groups
# {pnp {bgr_pnp *}}: sigma/mean in % with every device's mismatch and with the pnp array's alone.
proc read_mc_summary {text} {
    foreach group {all pnp} {
        if {![regexp -line "^$group +(\[-0-9.eE+\]+) %" $text - value]} {
            error "no $group spread in the mismatch breakdown: [string range $text 0 200]"
        }
        lappend result $value
    }
    return $result
}

# read_vref_points TEXT: {cold mid hot}, Vref at -40, 27 and 125 C from the vref bench's ngspice
# log, which prints vref_v at -40, 125 and 27 C in that order.  An error unless all three are there.
proc read_vref_points {text} {
    set values [regexp -all -inline -line {^vref_v = ([-0-9.eE+]+)$} $text]
    if {[llength $values] != 6} {
        error "[expr {[llength $values] / 2}] vref_v values in the vref log, not 3"
    }
    list [lindex $values 1] [lindex $values 5] [lindex $values 3]
}
