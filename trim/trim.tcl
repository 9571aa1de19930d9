#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval trim {
    namespace export pick read_file

    variable CODE_MAX 255
    # -40 degC .. 125 degC: the span of the end-point slope.
    variable SPAN 165.0
    variable TEMPS {-40 27 125}
    variable DEG "\u00b0C"

    # Plain decimal number: no hex, no Inf/NaN, no trailing junk.
    variable RE_NUM {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable RE_INT {^[+-]?[0-9]+$}
}

# Fail with a TRIM error code.
proc trim::Fail {what msg} {
    return -level 2 -code error -errorcode [list TRIM $what] $msg
}

# 1 if v is a finite number (Inf and NaN are not).
proc trim::Finite {v} {
    if {![string is double -strict $v]} {
        return 0
    }
    if {[catch {expr {abs(double($v))}} a]} {
        return 0
    }
    return [expr {$a <= 1.7976931348623157e308}]
}

proc trim::CheckC0 {c0} {
    if {![Finite $c0] || $c0 <= 0} {
        Fail C0 "c0 must be a positive finite number, got \"$c0\""
    }
}

# pick readings c0 -> dict {code N s0 S0 s255 S255 tc0_ppm X tc255_ppm Y}
#   readings: dict code -> dict temp -> volts; codes 0 and 255 at
#   temps -40, 27, 125 are used, anything else is ignored.
# The end-point slope S = V(125) - V(-40) is linear in g = 1/(c0 + code),
# while the normalised TC is not, because V(27) moves with the code; so the
# zero is found on S.  With t = S0/(S0 - S255) the zero sits at
# code = 255*t*c0/(c0 + 255*(1 - t)), written so that 1/g - c0 does not
# cancel at large c0; it is rounded and clamped to 0..255.
proc trim::pick {readings c0} {
    variable CODE_MAX
    variable SPAN
    variable TEMPS
    variable DEG

    CheckC0 $c0
    if {[catch {dict size $readings}]} {
        Fail READING "readings are not a dict"
    }

    foreach code [list 0 $CODE_MAX] {
        if {![dict exists $readings $code]} {
            Fail MISSING "missing readings for code $code"
        }
        set row [dict get $readings $code]
        if {[catch {dict size $row}]} {
            Fail READING "readings for code $code are not a dict"
        }
        foreach temp $TEMPS {
            if {![dict exists $row $temp]} {
                Fail MISSING "missing reading: code $code at $temp $DEG"
            }
            set v [dict get $row $temp]
            if {![Finite $v]} {
                Fail READING "reading at code $code, $temp $DEG is not\
                    a finite number: \"$v\""
            }
            set V($code,$temp) [expr {double($v)}]
        }
        # V(27) normalises the TC; it must be a live reference voltage.
        if {$V($code,27) <= 0} {
            Fail READING "V(27 $DEG) at code $code is not positive:\
                $V($code,27) V"
        }
    }

    set s0   [expr {$V(0,125) - $V(0,-40)}]
    set s255 [expr {$V($CODE_MAX,125) - $V($CODE_MAX,-40)}]
    set tc0   [expr {1e6 * $s0   / ($V(0,27) * $SPAN)}]
    set tc255 [expr {1e6 * $s255 / ($V($CODE_MAX,27) * $SPAN)}]

    if {$s0 == 0 && $s255 == 0} {
        Fail DEGENERATE "slope is zero at both codes 0 and $CODE_MAX;\
            readings give no trim information"
    } elseif {$s0 == 0} {
        set code 0
    } elseif {$s255 == 0} {
        set code $CODE_MAX
    } elseif {$s0 * $s255 > 0} {
        Fail BRACKET [format "codes 0 and %d do not bracket zero:\
            S0 = %+.6g V, S%d = %+.6g V" $CODE_MAX $s0 $CODE_MAX $s255]
    } else {
        # Fraction of the way from g0 to g255 where S = A + B*g crosses 0.
        set t [expr {$s0 / ($s0 - $s255)}]
        set x [expr {$CODE_MAX * $t * $c0 / ($c0 + $CODE_MAX * (1.0 - $t))}]
        set code [expr {int(round($x))}]
        set code [expr {min(max($code, 0), $CODE_MAX)}]
    }

    return [dict create code $code s0 $s0 s255 $s255 \
        tc0_ppm $tc0 tc255_ppm $tc255]
}

# read_file path -> dict code -> dict temp -> volts
#   Temperatures are keyed in canonical form: an integral value is
#   written as an integer ("27.0" and "+27" key as "27").
proc trim::read_file {path} {
    variable CODE_MAX
    variable RE_NUM
    variable RE_INT

    if {[catch {open $path r} f]} {
        Fail FILE "cannot read \"$path\": $f"
    }
    try {
        set text [read $f]
    } finally {
        close $f
    }

    set readings [dict create]
    set n 0
    set count 0
    foreach line [split $text \n] {
        incr n
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            Fail PARSE "$path line $n: expected \"code temp vref\",\
                got [llength $fields] fields"
        }
        lassign $fields c t v
        if {![regexp $RE_INT $c]} {
            Fail PARSE "$path line $n: code is not an integer: \"$c\""
        }
        # Decimal, leading zeros are not octal.
        scan $c %d c
        if {$c < 0 || $c > $CODE_MAX} {
            Fail PARSE "$path line $n: code $c outside 0..$CODE_MAX"
        }
        if {![regexp $RE_NUM $t] || ![Finite $t]} {
            Fail PARSE "$path line $n: temperature is not a number: \"$t\""
        }
        if {![regexp $RE_NUM $v] || ![Finite $v]} {
            Fail PARSE "$path line $n: vref is not a number: \"$v\""
        }
        set t [expr {double($t)}]
        if {$t == round($t)} {
            set t [expr {int(round($t))}]
        }
        if {[dict exists $readings $c $t]} {
            Fail DUPLICATE "$path line $n: duplicate reading for code $c\
                at $t \u00b0C"
        }
        dict set readings $c $t [expr {double($v)}]
        incr count
    }
    if {$count == 0} {
        Fail EMPTY "$path: no readings"
    }
    return $readings
}

proc trim::Usage {} {
    puts stderr "usage: tclsh trim.tcl -c0 C0 FILE"
    puts stderr "  C0    (R3 + R4_0) / R_LSB, a positive number"
    puts stderr "  FILE  readings, one \"code temp vref\" a line (degC, V); blank lines and # comments allowed"
    exit 2
}

proc trim::main {argv} {
    fconfigure stderr -encoding utf-8

    set c0 ""
    set path ""
    set have_c0 0
    while {[llength $argv]} {
        set argv [lassign $argv arg]
        switch -- $arg {
            -c0 {
                if {![llength $argv]} {
                    Usage
                }
                set argv [lassign $argv c0]
                set have_c0 1
            }
            default {
                if {[string match -* $arg]} {
                    puts stderr "trim: unknown option \"$arg\""
                    Usage
                }
                if {$path ne ""} {
                    puts stderr "trim: more than one FILE"
                    Usage
                }
                set path $arg
            }
        }
    }
    if {!$have_c0 || $path eq ""} {
        Usage
    }

    if {[catch {
        CheckC0 $c0
        set r [pick [read_file $path] $c0]
    } msg]} {
        puts stderr "trim: $msg"
        exit 1
    }

    puts stdout "code = [dict get $r code]"
    puts stderr [format "trim: code %d: S0 = %+.4f mV, S255 = %+.4f mV,\
        TC0 = %+.3f ppm/\u00b0C, TC255 = %+.3f ppm/\u00b0C" \
        [dict get $r code] \
        [expr {1e3 * [dict get $r s0]}] [expr {1e3 * [dict get $r s255]}] \
        [dict get $r tc0_ppm] [dict get $r tc255_ppm]]
    exit 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    trim::main $::argv
}
