# Tests of model/fit.tcl (the model bench's fitting) and of model/bgr.va against its equations.
# Every expected value is written here from the known inputs, never taken from the code under test.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root model fit.tcl]

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

set temps {-40 -15 10 27 50 75 100 125}
set kq [expr {1.380649e-23 / 1.602176634e-19}]

# V_EB(T) = V_G0 - (V_G0 - V_EB0)*T/T0 - (eta - 1)*V_T*ln(T/T0), written out here
proc known_veb {vg0 eta veb0 temp} {
    global kq
    set tk [expr {$temp + 273.15}]
    expr {$vg0 - ($vg0 - $veb0) * $tk / 300.15 - ($eta - 1.0) * $kq * $tk * log($tk / 300.15)}
}

# LEAST SQUARES AND POLYNOMIALS
test lsq-line {an exact line through three points} -body {
    lassign [fit::lsq {{1 0} {1 1} {1 2}} {3 5 7}] a b
    list [near $a 3 1e-12] [near $b 2 1e-12]
} -result {1 1}

test lsq-overdetermined {a least-squares mean of 1, 2 and 6} -body {
    near [lindex [fit::lsq {{1} {1} {1}} {1 2 6}] 0] 3 1e-12
} -result 1

test lsq-too-few {two rows for three unknowns fail} -body {
    fit::lsq {{1 0 0} {0 1 0}} {1 2}
} -returnCodes error -match glob -result {lsq: 2 rows*}

test poly-quadratic {a quadratic in T - 27 C comes back} -body {
    set v {}
    foreach t $temps {
        set d [expr {$t - 27.0}]
        lappend v [expr {5.0 - 0.02 * $d + 3e-5 * $d * $d}]
    }
    lassign [fit::poly $temps $v] c0 c1 c2
    list [near $c0 5.0 1e-9] [near $c1 -0.02 1e-11] [near $c2 3e-5 1e-12] [near [fit::poly_value [list $c0 $c1 $c2] 125] [expr {5.0 - 0.02 * 98 + 3e-5 * 98 * 98}] 1e-9]
} -result {1 1 1 1}

# V_EB(T)
test veb-known {a known V_EB(T) gives back V_G0, eta and V_EB0} -body {
    set v {}
    foreach t $temps {
        lappend v [known_veb 1.17 3.5 0.65 $t]
    }
    lassign [fit::veb $temps $v] vg0 eta veb0
    list [near $vg0 1.17 1e-7] [near $eta 3.5 1e-5] [near $veb0 0.65 1e-8]
} -result {1 1 1}

test veb-other {another curve (XTI-like eta 5, lower V_G0) is told apart} -body {
    set v {}
    foreach t $temps {
        lappend v [known_veb 1.11 5.0 0.60 $t]
    }
    lassign [fit::veb $temps $v] vg0 eta veb0
    list [near $vg0 1.11 1e-7] [near $eta 5.0 1e-5] [near $veb0 0.60 1e-8]
} -result {1 1 1}

test veb-value-current {V_EB at twice the reference current is n*V_T*ln 2 higher} -body {
    set p {1.17 3.5 0.65}
    set d [expr {[fit::veb_value $p 1.02 1e-6 27 2e-6] - [fit::veb_value $p 1.02 1e-6 27 1e-6]}]
    near $d [expr {1.02 * $kq * 300.15 * log(2)}] 1e-12
} -result 1

test ideality-known {the log slope of two readings 26.0 mV * 1.01 * ln 2 apart is 1.01} -body {
    set vt [expr {$kq * 300.15}]
    near [fit::ideality 27 0.6 1e-6 [expr {0.6 + 1.01 * $vt * log(2)}] 2e-6] 1.01 1e-9
} -result 1

# R4'S WEIGHTS
proc ladder {r0 lsb {bad -1} {badweight 0}} {
    set r [dict create 0 $r0]
    for {set i 0} {$i < 8} {incr i} {
        set w [expr {$i == $bad ? $badweight : (1 << $i) * $lsb}]
        dict set r [expr {1 << $i}] [expr {$r0 + $w}]
    }
    return $r
}

test weights-binary {a binary ladder: R_LSB 1 kOhm, every deviation zero} -body {
    set w [fit::weights [ladder 888e3 1000.0]]
    list [near [dict get $w lsb] 1000.0 1e-9] [near [fit::weight_error $w] 0 1e-12] [near [lindex [dict get $w w] 7] 128000 1e-6] [near [dict get $w r0] 888e3 1e-6]
} -result {1 1 1 1}

test weights-short-bit6 {bit 6 at 48 units: R_LSB = 20821000/21845 ohm, bit 6 deviates most} -body {
    set w [fit::weights [ladder 888e3 1000.0 6 48000.0]]
    set lsb [expr {20821000.0 / 21845.0}]
    list [near [dict get $w lsb] $lsb 1e-9] [near [fit::weight_error $w] [expr {64 - 48000.0 / $lsb}] 1e-9] \
        [near [lindex [dict get $w dev] 6] [expr {48000.0 / $lsb - 64}] 1e-9]
} -result {1 1 1}

test weights-long-bit0 {bit 0 at 3 units of 1 kOhm: deviations in both directions, bit 0 largest} -body {
    set w [fit::weights [ladder 888e3 1000.0 0 3000.0]]
    set lsb [expr {(21845000.0 + 2000.0) / 21845.0}]
    list [near [dict get $w lsb] $lsb 1e-9] [near [fit::weight_error $w] [expr {3000.0 / $lsb - 1}] 1e-9] \
        [expr {[lindex [dict get $w dev] 7] < 0}]
} -result {1 1 1}

test weights-missing-code {a ladder without code 32 fails} -body {
    fit::weights [dict remove [ladder 888e3 1000.0] 32]
} -returnCodes error -result {weights: no reading at code 32}

test weights-falling {a ladder that falls with the code fails} -body {
    fit::weights [ladder 888e3 -1000.0]
} -returnCodes error -result {weights: R4 does not grow with the code}

# CROSSINGS AND INTERPOLATION
test crossing-rising {a rising line crosses zero at 0.25} -body {
    near [fit::crossing {0 0.1 0.2 0.3 0.4} {-5 -3 -1 1 3}] 0.25 1e-12
} -result 1

test crossing-falling {a falling line crosses 2 at 1.5} -body {
    near [fit::crossing {0 1 2 3} {5 3 1 -1} 2] 1.5 1e-12
} -result 1

test crossing-none {no sign change fails} -body {
    fit::crossing {0 1 2} {1 2 3}
} -returnCodes error -result {crossing: no crossing of 0.0}

test interp-inside {halfway between two samples} -body {
    near [fit::interp {1 2 3} {10 20 40} 2.5] 30 1e-12
} -result 1

test interp-outside {a point outside the samples fails} -body {
    fit::interp {1 2 3} {10 20 40} 3.5
} -returnCodes error -match glob -result {interp: 3.5 is outside*}

# SIMULATION OUTPUT
test records-two {two records of two values each} -body {
    fit::records "r34 0 27\nv(vc) = 6.795e-01\ni(vmc) = 7.6e-07\nnoise\nr34 1 27\nv(vc) = 6.8e-01\ni(vmc) = 7.5e-07\n" r34 2 2
} -result {{0 27 6.795e-01 7.6e-07} {1 27 6.8e-01 7.5e-07}}

test records-garbled {a value that is no number fails} -body {
    fit::records "r34 0 27\nv(vc) = 6.7x-01\ni(vmc) = 7.6e-07\n" r34 2 1
} -returnCodes error -match glob -result {*is not a number*}

test records-cut {a record cut short fails} -body {
    fit::records "r34 0 27\nv(vc) = 6.795e-01\n" r34 2 1
} -returnCodes error -match glob -result {*is no value}

test records-count {one record where two were asked for fails} -body {
    fit::records "r34 0 27\nv(vc) = 6.795e-01\ni(vmc) = 7.6e-07\n" r34 2 2
} -returnCodes error -result {r34: 1 records, not 2}

test records-none {no record at all fails} -body {
    fit::records "" r34 2 -1
} -returnCodes error -result {r34: 0 records, not -1}

test columns-good {a wrdata file with one scale} -setup {
    set path [makeFile " 2.5e-01  1.0e-06\n 2.54e-01  1.1e-06\n" good.txt]
} -body {
    fit::columns $path 2
} -result {{2.5e-01 1.0e-06} {2.54e-01 1.1e-06}}

test columns-missing {a missing file fails} -body {
    fit::columns [file join [temporaryDirectory] nofile.txt] 2
} -returnCodes error -match glob -result {*nofile.txt is missing}

test columns-garbled {a garbled field fails} -setup {
    set path [makeFile " 2.5e-01  nan\n 2.54e-01  1.1e-06\n" garbled.txt]
} -body {
    fit::columns $path 2
} -returnCodes error -result {garbled.txt: "nan" is not a number}

test columns-short {a line with one field of two fails} -setup {
    set path [makeFile " 2.5e-01  1e-6\n 2.54e-01\n" short.txt]
} -body {
    fit::columns $path 2
} -returnCodes error -match glob -result {short.txt: * has 1 fields, not 2}

# THE EQUATIONS
# Ideal circuit: Q2 and Q1 alike except that Q1 is 24 units (V_EB0 lower by V_T*ln 24), no
# offsets, k = 0, equal copies; then I_A = V_T*ln 24/R1 and I_C = V_EB2(I_A)/(R3 + R4).
proc ideal {} {
    set p [dict create]
    foreach {name value} {r1 80e3 r2 400e3 r34 888e3 kab 1.0 kp 0.9725 kpv 0 kq3 0.05 kc 2.2 kcv 0
                          vos 0 kamp 0 vosc 0 nq1 1.0 nq2 1.0 nq3 1.0} {
        dict set p ${name}0 $value
        dict set p ${name}1 0.0
        dict set p ${name}2 0.0
    }
    foreach name {kc kq3 vosc} {
        dict set p ${name}i 0.0
        dict set p ${name}it 0.0
    }
    for {set i 0} {$i < 8} {incr i} {
        dict set p w$i [expr {1000.0 * (1 << $i)}]
    }
    set lnn [expr {$::kq * 300.15 * log(24)}]
    dict set p tw1 0.0
    dict set p tw2 0.0
    foreach q {q1 q2 q3} veb0 [list [expr {0.68 - $lnn}] 0.68 0.60] {
        dict set p vg0$q 1.17
        dict set p eta$q 3.5
        dict set p veb0$q $veb0
        dict set p iref$q 1e-6
    }
    dict set p psrr 0.0
    dict set p vdd0 1.8
    return $p
}

test solve-ideal {the ideal circuit at 27 C, code 128} -body {
    set op [fit::solve [ideal] 27 128 1.8]
    set ia [expr {$kq * 300.15 * log(24) / 80e3}]
    set vb [expr {0.68 + $kq * 300.15 * log($ia / 1e-6)}]
    set ic [expr {$vb / (888e3 + 128e3)}]
    list [near [dict get $op ia] $ia 1e-15] [near [dict get $op ic] $ic 1e-15] \
        [near [dict get $op vref] [expr {400e3 * (0.9725 * $ia + 2.2 * $ic)}] 1e-9]
} -result {1 1 1}

test solve-code {code 255 adds 127 kOhm to R3 + R4 against code 128} -body {
    set p [ideal]
    set ic128 [dict get [fit::solve $p 27 128 1.8] ic]
    set ic255 [dict get [fit::solve $p 27 255 1.8] ic]
    near [expr {$ic128 / $ic255}] [expr {(888e3 + 255e3) / (888e3 + 128e3)}] 1e-12
} -result 1

test solve-supply {psrr 1e-3 per volt raises Vref by 0.1 per mille at 0.1 V more supply} -body {
    set p [ideal]
    dict set p psrr 1e-3
    set v0 [dict get [fit::solve $p 27 128 1.8] vref]
    set v1 [dict get [fit::solve $p 27 128 1.9] vref]
    near [expr {$v1 / $v0 - 1}] 1e-4 1e-12
} -result 1

# THE COMPILED MODEL AGAINST THE EQUATIONS
# A non-ideal parameter set, compiled and run in ngspice at three temperatures and codes 0, 77
# and 255 with pins at 1.8 V and 0 V: Vref must equal fit::solve's within 1 uV.
test va-equals-tcl {model/bgr.va gives fit::solve's Vref} -setup {
    set work [makeDirectory va]
    set osdi [file join $work bgr.osdi]
} -body {
    if {[catch {exec openvaf [file join $root model bgr.va] -o $osdi} err] && ![file exists $osdi]} {
        error "openvaf: $err"
    }
    set p [ideal]
    foreach {key value} {vos0 2e-4 vos1 1e-6 kamp0 0.26 kamp1 -2e-4 vosc0 1e-4 vosci 3e-4 kq3i 1e-3 kci -2e-4
                         kpv0 3e-3 kcv0 -2e-3 nq10 1.015 nq20 1.012 nq21 2e-5 tw1 5e-4 r11 40 r21 200 r341 440} {
        dict set p $key $value
    }
    set card ".model bgrm bgr_model"
    foreach {key value} $p {
        append card "\n+ $key=$value"
    }
    set checks {}
    foreach code {0 77 255} {
        set deck [file join $work va_$code.sp]
        set f [open $deck w]
        puts $f "* model against its equations"
        puts $f $card
        for {set i 0} {$i < 8} {incr i} {
            puts $f "vt$i t$i 0 [expr {($code >> $i) & 1 ? 1.8 : 0}]"
        }
        puts $f "vdd vdd 0 1.8"
        puts $f "nmodel vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgrm"
        puts $f ".control\npre_osdi $osdi\nset numdgt=12"
        foreach t {-40 27 125} {
            puts $f "set temp=$t\nop\nprint v(vref)"
        }
        puts $f ".endc\n.end"
        close $f
        set out [exec ngspice -b $deck 2>@1]
        set got [regexp -all -inline -line {^v\(vref\) = (\S+)$} $out]
        if {[llength $got] != 6} {
            error "ngspice: $out"
        }
        foreach t {-40 27 125} {- v} $got {
            lappend checks [near $v [dict get [fit::solve $p $t $code 1.8] vref] 1e-6]
        }
    }
    return $checks
} -result {1 1 1 1 1 1 1 1 1}

test va-power-down {with pd above vdd/2 the model gives 0 V on vref and draws ipdf + ipd0*exp(ipdt*dT)} -setup {
    set work [makeDirectory vapd]
    set osdi [file join $work bgr.osdi]
} -body {
    if {[catch {exec openvaf [file join $root model bgr.va] -o $osdi} err] && ![file exists $osdi]} {
        error "openvaf: $err"
    }
    set deck [file join $work pd.sp]
    set f [open $deck w]
    puts $f "* model in power-down"
    puts $f ".model bgrm bgr_model ipdf=1e-10 ipd0=3e-10 ipdt=0.04"
    puts $f "vdd vdd 0 1.8\nvpd pd 0 0.95"
    puts $f "nmodel vdd 0 vref 0 0 0 0 0 0 0 vdd pd bgrm"
    puts $f ".control\npre_osdi $osdi\nset numdgt=12"
    foreach t {-40 27 125} {
        puts $f "set temp=$t\nop\nprint v(vref) i(vdd)"
    }
    puts $f ".endc\n.end"
    close $f
    set out [exec ngspice -b $deck 2>@1]
    set got [regexp -all -inline -line {^(?:v\(vref\)|i\(vdd\)) = (\S+)$} $out]
    if {[llength $got] != 12} {
        error "ngspice: $out"
    }
    set checks {}
    foreach t {-40 27 125} {- v - i} $got {
        set ipd [expr {1e-10 + 3e-10 * exp(0.04 * ($t - 27))}]
        lappend checks [near $v 0 1e-9] [near [expr {-$i}] $ipd [expr {1e-6 * $ipd}]]
    }
    return $checks
} -result {1 1 1 1 1 1}

cleanupTests
