#!/usr/bin/env tclsh
# Types out spice/bgr_res.spice: R1, R2 and R3 as series strings of the one R4 unit, and R4's
# eight bits.  Run from the project's root: tclsh spice/bgr_res.tcl > spice/bgr_res.spice

set unit "sky130_fd_pr__res_high_po w=1.41 l=33.53"

# R1, R2, R3 in whole units of 8 kOhm
set strings {r1 va e1 10  r2 vref vss 50  r3 vc n4 111}

# R4 bits: units in series (positive) or in parallel (negative)
set bits {0 -8  1 -4  2 -2  3 1  4 2  5 4  6 8  7 16}

# write a string of n units from a to b, inner nodes PREFIX_1 .. PREFIX_(n-1)
proc series {name a b n prefix} {
    global unit
    for {set i 0} {$i < $n} {incr i} {
        set from [expr {$i == 0 ? $a : "${prefix}_$i"}]
        set to [expr {$i == $n - 1 ? $b : "${prefix}_[expr {$i + 1}]"}]
        puts "x${name}_$i $from $to vss $unit"
    }
}

puts ".subckt bgr_res vdd vss va e1 vref vc t0 t1 t2 t3 t4 t5 t6 t7"
puts "* Typed out by spice/bgr_res.tcl; change the script, not this file."
puts "* One unit for every resistor: res_high_po 1.41/33.53, 8.000 kOhm with its heads, so R2/R1 and"
puts "* R2/(R3 + R4) are ratios of unit counts and the poly TC and head resistance cancel."
puts "* R1 = 10 units (80 kOhm): I_P = dV_EB/R1, about 1 uA at 27 C"
puts "* R2 = 50 units (400 kOhm): R2/R1 = 5 sets the PTAT share of Vref"
puts "* R3 = 111 units (888 kOhm): centres code 128 on zero end-point TC at tt"
puts "* R4 = code*R_LSB + one switch Ron a bit, R_LSB = 1 kOhm = 8 units in parallel; bits 0..3 are"
puts "* 8, 4, 2, 1 units in parallel, bits 4..7 are 2, 4, 8, 16 in series, so the weights are binary"
puts "* at every temperature.  The bits stack from n4 (bit 7) down to vss (bit 0): every switch node"
puts "* sits below 0.2 V with at least 1.5 V of gate drive."
foreach {name a b n} $strings {
    puts "* [string toupper $name]: $n units"
    series $name $a $b $n ${name}s
}
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set top [expr {$bit == 7 ? "n4" : "b[expr {$bit + 1}]"}]
    set bot [expr {$bit == 0 ? "vss" : "b$bit"}]
    set n [dict get $bits $bit]
    puts "* bit $bit: [expr {1 << $bit}] kOhm"
    puts "xbit$bit vdd vss t$bit $top m$bit $bot bgr_trimbit"
    if {$n > 0} {
        series r4_$bit $top m$bit $n s$bit
    } else {
        for {set i 0} {$i < -$n} {incr i} {
            puts "xr4_${bit}_$i $top m$bit vss $unit"
        }
    }
}
puts ".ends bgr_res"
