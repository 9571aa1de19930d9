# Parameter fitting for the Verilog-A model (model/bgr.va): least squares, the pnp's V_EB(T),
# temperature polynomials, R4's bit weights, crossings, and the model's equations, which
# model/bgr.va repeats line for line.

namespace eval fit {
    variable k_q [expr {1.380649e-23 / 1.602176634e-19}]
    variable T0 300.15
}

# LEAST SQUARES
# rows: list of lists (one row of the design matrix each); b: list; returns the coefficients.
# Normal equations with partial pivoting: the bases used here are low order and scaled.
proc fit::lsq {rows b} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $b] || [llength $rows] < $n} {
        error "lsq: [llength $rows] rows and [llength $b] values for $n unknowns"
    }
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows y $b {
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + $ri * $y}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($a($r,$c)) > abs($a($p,$c))} {
                set p $r
            }
        }
        if {$a($p,$c) == 0.0} {
            error "lsq: singular system"
        }
        if {$p != $c} {
            for {set j 0} {$j <= $n} {incr j} {
                set t $a($c,$j)
                set a($c,$j) $a($p,$j)
                set a($p,$j) $t
            }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {$a($r,$c) / $a($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set a($r,$j) [expr {$a($r,$j) - $f * $a($c,$j)}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {$a($i,$n) / $a($i,$i)}]
    }
    return $x
}

# TEMPERATURE POLYNOMIALS
# Coefficients {c0 c1 c2} in dT = T - 27 C (kelvin steps); fitted over (temp_C, value) pairs.
proc fit::poly {temps values {order 2}} {
    set rows {}
    foreach t $temps {
        set dt [expr {double($t) - 27.0}]
        set row {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend row [expr {$dt ** $k}]
        }
        lappend rows $row
    }
    set c [lsq $rows $values]
    while {[llength $c] < 3} {
        lappend c 0.0
    }
    return $c
}

proc fit::poly_value {c temp} {
    set dt [expr {double($temp) - 27.0}]
    lassign $c c0 c1 c2
    expr {$c0 + $c1 * $dt + $c2 * $dt * $dt}
}

# V_EB(T) AT ONE EMITTER CURRENT
# V_EB = V_G0 - (V_G0 - V_EB0)*T/T0 - (eta - 1)*V_T*ln(T/T0), linear in V_G0, V_EB0 and eta - 1.
# Returns {vg0 eta veb0}, with V_EB0 at T0 = 27 C.
proc fit::veb {temps vebs} {
    variable k_q
    variable T0
    set rows {}
    foreach t $temps {
        set tk [expr {double($t) + 273.15}]
        set x [expr {$tk / $T0}]
        lappend rows [list [expr {1.0 - $x}] $x [expr {-$k_q * $tk * log($x)}]]
    }
    lassign [lsq $rows $vebs] vg0 veb0 etam1
    list $vg0 [expr {$etam1 + 1.0}] $veb0
}

# V_EB at temp_C and emitter current i, from {vg0 eta veb0} fitted at iref and the slope n
proc fit::veb_value {p n iref temp i} {
    variable k_q
    variable T0
    lassign $p vg0 eta veb0
    set tk [expr {double($temp) + 273.15}]
    set vt [expr {$k_q * $tk}]
    expr {$vg0 - ($vg0 - $veb0) * $tk / $T0 - ($eta - 1.0) * $vt * log($tk / $T0) + $n * $vt * log($i / $iref)}
}

# Log slope of V_EB in units of V_T from readings at two currents
proc fit::ideality {temp v1 i1 v2 i2} {
    variable k_q
    set vt [expr {$k_q * (double($temp) + 273.15)}]
    expr {($v2 - $v1) / ($vt * log(double($i2) / $i1))}
}

# R4 BIT WEIGHTS
# r: dict code -> R3 + R4(code) for code 0, 1, 2, 4 .. 128.  Returns a dict: r0 (code 0), w (the
# eight weights in ohms), lsb (the least-squares R_LSB of w_i = 2^i*R_LSB) and dev (w_i/R_LSB - 2^i
# for each bit, in LSB).
proc fit::weights {r} {
    foreach code {0 1 2 4 8 16 32 64 128} {
        if {![dict exists $r $code]} {
            error "weights: no reading at code $code"
        }
    }
    set r0 [dict get $r 0]
    set w {}
    set num 0.0
    set den 0.0
    for {set i 0} {$i < 8} {incr i} {
        set wi [expr {[dict get $r [expr {1 << $i}]] - $r0}]
        lappend w $wi
        set num [expr {$num + $wi * (1 << $i)}]
        set den [expr {$den + double(1 << $i) ** 2}]
    }
    set lsb [expr {$num / $den}]
    if {$lsb <= 0} {
        error "weights: R4 does not grow with the code"
    }
    set dev {}
    for {set i 0} {$i < 8} {incr i} {
        lappend dev [expr {[lindex $w $i] / $lsb - (1 << $i)}]
    }
    dict create r0 $r0 w $w lsb $lsb dev $dev
}

# largest abs(w_i/R_LSB - 2^i) over the bits, in LSB
proc fit::weight_error {weights} {
    set m 0.0
    foreach d [dict get $weights dev] {
        if {abs($d) > $m} {
            set m [expr {abs($d)}]
        }
    }
    return $m
}

# CROSSINGS AND INTERPOLATION
# x where y crosses level, linear between the two samples about the first crossing
proc fit::crossing {xs ys {level 0.0}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "crossing: [llength $xs] x and [llength $ys] y samples"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set y0 [expr {[lindex $ys [expr {$k - 1}]] - $level}]
        set y1 [expr {[lindex $ys $k] - $level}]
        if {$y0 == 0.0} {
            return [lindex $xs [expr {$k - 1}]]
        }
        if {($y0 < 0) != ($y1 < 0) || $y1 == 0.0} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set x1 [lindex $xs $k]
            return [expr {$x0 + ($x1 - $x0) * double($y0) / ($y0 - $y1)}]
        }
    }
    error "crossing: no crossing of $level"
}

# y at x, linear between the samples about it (xs ascending)
proc fit::interp {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "interp: [llength $xs] x and [llength $ys] y samples"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interp: $x is outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set k 1} {$k < $n} {incr k} {
        if {$x <= [lindex $xs $k]} break
    }
    set x0 [lindex $xs [expr {$k - 1}]]
    set x1 [lindex $xs $k]
    set y0 [lindex $ys [expr {$k - 1}]]
    set y1 [lindex $ys $k]
    expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}
}

# SIMULATION OUTPUT
# A record is a line "tag f1 .. fk" (echo) followed by exactly n lines "name = number" (print, at
# twelve digits).  Returns a list of records, each {f1 .. fk v1 .. vn}.  Fails unless exactly count
# records come back (count < 0: at least one) and every field is a number.
proc fit::records {log tag nvalues count} {
    set number {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    set lines [split $log \n]
    set out {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [string trim [lindex $lines $k]]
        if {[lindex [split $line] 0] ne $tag} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        for {set j 1} {$j <= $nvalues} {incr j} {
            set next [string trim [lindex $lines [expr {$k + $j}]]]
            if {![regexp {^\S+ = (\S+)$} $next - value]} {
                error "$tag: \"$next\" after \"$line\" is no value"
            }
            lappend fields $value
        }
        foreach f $fields {
            if {![regexp $number $f]} {
                error "$tag: \"$f\" is not a number in the record \"$line\""
            }
        }
        lappend out $fields
        incr k $nvalues
    }
    if {($count >= 0 && [llength $out] != $count) || [llength $out] == 0} {
        error "$tag: [llength $out] records, not $count"
    }
    return $out
}

# Rows of a wrdata file written with one scale: ncolumns numbers a line, at least two lines
proc fit::columns {path ncolumns} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set number {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncolumns} {
            error "[file tail $path]: \"$line\" has [llength $fields] fields, not $ncolumns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "[file tail $path]: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "[file tail $path]: [llength $rows] rows"
    }
    return $rows
}

# THE MODEL'S EQUATIONS
# p: dict of the model's parameters (the names of model/bgr.va).  Returns a dict of the operating
# point: ia ib ic i3 e1 vb e3 va vc vref.
proc fit::poly_of {p name temp} {
    poly_value [list [dict get $p ${name}0] [dict get $p ${name}1] [dict get $p ${name}2]] $temp
}

proc fit::solve {p temp code vdd} {
    variable k_q
    set tk [expr {double($temp) + 273.15}]
    set dt [expr {double($temp) - 27.0}]
    set r1 [poly_of $p r1 $temp]
    set r2 [poly_of $p r2 $temp]
    set wsum 0.0
    for {set i 0} {$i < 8} {incr i} {
        if {($code >> $i) & 1} {
            set wsum [expr {$wsum + [dict get $p w$i]}]
        }
    }
    set r34 [expr {[poly_of $p r34 $temp] + $wsum * (1.0 + [dict get $p tw1] * $dt + [dict get $p tw2] * $dt * $dt)}]
    foreach name {kab kp kpv kq3 kc kcv vos kamp vosc} {
        set $name [poly_of $p $name $temp]
    }
    # K_C, K_3 and the CTAT offset also move with I_C, linearly about 0.6 uA
    foreach name {kq3 kc vosc} {
        set ${name}i [expr {[dict get $p ${name}i] + [dict get $p ${name}it] * $dt}]
        set ${name}t [set $name]
    }
    foreach q {q1 q2 q3} {
        set $q [list [dict get $p vg0$q] [dict get $p eta$q] [dict get $p veb0$q]]
        set n$q [poly_of $p n$q $temp]
    }

    # fixed point on I_A: the loop's gain from I_A back to itself is about k*V_T/(I_A*R1) < 0.1
    set ia [expr {0.08 / $r1}]
    for {set it 0} {$it < 40} {incr it} {
        set ib [expr {$kab * $ia}]
        set vb [veb_value $q2 $nq2 [dict get $p irefq2] $temp $ib]
        if {$it == 0} {
            set ic [expr {$vb / $r34}]
        }
        set dic [expr {$ic / 1e-6 - 0.6}]
        set vosc [expr {$vosct + $vosci * $dic}]
        set kc [expr {$kct + $kci * $dic}]
        set kq3 [expr {$kq3t + $kq3i * $dic}]
        set vc [expr {$vb + $vosc}]
        set ic [expr {$vc / $r34}]
        set i3 [expr {$kq3 * $ic}]
        set e3 [veb_value $q3 $nq3 [dict get $p irefq3] $temp $i3]
        set e1 [veb_value $q1 $nq1 [dict get $p irefq1] $temp $ia]
        set va [expr {$vb + $vos + $kamp * ($e1 - $e3)}]
        set ia [expr {($va - $e1) / $r1}]
    }
    # the copies' output conductance: K_P and K_C move with Vref about 1 V, so Vref solves
    # Vref/R2 = (K_P + kpv*(Vref - 1))*I_A + (K_C + kcv*(Vref - 1))*I_C, times the supply term
    set supply [expr {1.0 + [dict get $p psrr] * ($vdd - [dict get $p vdd0])}]
    set a [expr {($kp * $ia + $kc * $ic) * $supply}]
    set b [expr {($kpv * $ia + $kcv * $ic) * $supply}]
    set vref [expr {$r2 * ($a - $b) / (1.0 - $r2 * $b)}]
    dict create ia $ia ib $ib ic $ic i3 $i3 e1 $e1 vb $vb e3 $e3 va $va vc $vc vref $vref
}
