# trim.test -- tests of trim/trim.tcl, the production TC trim procedure.
#
# Expected codes come from the construction of each case (a zero of
# S = A + B*g placed at a known code) or from closed-form fractions
# written beside the test, never from the proc under test.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $here]]
set trimScript [file join $root trim trim.tcl]
set cases [file join $root tests cases trim]

source $trimScript

# ---------------------------------------------------------------------------
# Helpers

# Readings for codes 0 and 255 with end-point slopes s0, s255 and V(27)
# of v27_0, v27_255.  V(-40) sits 2 mV below V(27) and V(125) = V(-40) + S.
proc readings {s0 s255 {v27_0 1.0} {v27_255 1.0}} {
    set r [dict create]
    foreach code {0 255} s [list $s0 $s255] v27 [list $v27_0 $v27_255] {
        set vm [expr {$v27 - 0.002}]
        dict set r $code -40 $vm
        dict set r $code 27 $v27
        dict set r $code 125 [expr {$vm + $s}]
    }
    return $r
}

# Slopes at codes 0 and 255 for S = B*(g - g*), g = 1/(c0 + code),
# with the zero g* = 1/(c0 + xstar).
proc slopes_g {xstar c0 {B 70.0}} {
    set gs [expr {1.0 / ($c0 + $xstar)}]
    list [expr {$B * (1.0 / $c0 - $gs)}] \
        [expr {$B * (1.0 / ($c0 + 255.0) - $gs)}]
}

proc code_of {r c0} {
    dict get [trim::pick $r $c0] code
}

# {errorcode message} of a failing script, or {OK result}.
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list OK $msg]
}

proc case {name} {
    file join $::cases $name
}

# Run trim.tcl as a script: {exit-status stdout stderr}.
proc run {args} {
    set o [file tempfile opath]
    set e [file tempfile epath]
    close $o
    close $e
    set rc 0
    if {[catch {
        exec [info nameofexecutable] $::trimScript {*}$args >$opath 2>$epath
    } msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            file delete $opath $epath
            return -code error $msg
        }
        set rc [lindex $ec 2]
    }
    set f [open $opath]
    set out [read $f]
    close $f
    set f [open $epath]
    fconfigure $f -encoding utf-8
    set errtext [read $f]
    close $f
    file delete $opath $epath
    list $rc $out $errtext
}

# ---------------------------------------------------------------------------
# Sourcing

test source-1.1 {sourcing defines the procs and runs nothing} {
    list [llength [info commands ::trim::pick]] \
        [llength [info commands ::trim::read_file]]
} {1 1}

# ---------------------------------------------------------------------------
# Linear: c0 huge, S linear in code, S = k*(code - 97.3).

test pick-1.1 {linear, S rising with code, zero at 97.3 -> 97} {
    code_of [readings [expr {-97.3e-4}] [expr {157.7e-4}]] 1e9
} 97

test pick-1.2 {linear, S falling with code, zero at 97.3 -> 97} {
    code_of [readings [expr {97.3e-4}] [expr {-157.7e-4}]] 1e9
} 97

test pick-1.3 {linear, zero at 97.6 rounds up to 98, not down} {
    code_of [readings [expr {-97.6e-4}] [expr {157.4e-4}]] 1e9
} 98

test pick-1.4 {linear, zero at 200.2 -> 200; the 255 edge is not swapped} {
    # Swapping the codes would put the zero at 255 - 200.2 = 54.8.
    code_of [readings [expr {-200.2e-4}] [expr {54.8e-4}]] 1e9
} 200

test pick-1.5 {linear, c0 huge: 1e9 and 1e12 agree} {
    set r [readings [expr {-97.3e-4}] [expr {157.7e-4}]]
    list [code_of $r 1e9] [code_of $r 1e12]
} {97 97}

# ---------------------------------------------------------------------------
# F1: S = B*(g - g*) with g* = 1/1127, c0 = 1000, so S = 0 at code 127;
# V(27) moves from 1.090 V at code 0 to 0.940 V at code 255.

set f1c0 1000.0
lassign [slopes_g 127 $f1c0] f1s0 f1s255
set f1r [readings $f1s0 $f1s255 1.09 0.94]

test pick-2.1 {F1: zero of S at 127 with V(27) moving -> 127} {
    code_of $f1r $f1c0
} 127

test pick-2.2 {F1: TC linear in g would pick 118, >= 3 codes off} {
    set g0 [expr {1.0 / $f1c0}]
    set g1 [expr {1.0 / ($f1c0 + 255.0)}]
    set tc0 [expr {$f1s0 / (1.09 * 165.0)}]
    set tc1 [expr {$f1s255 / (0.94 * 165.0)}]
    # TC = a + b*g through both points, TC = 0 at g = -a/b.
    set b [expr {($tc0 - $tc1) / ($g0 - $g1)}]
    set a [expr {$tc0 - $b * $g0}]
    set naive [expr {int(round(-$b / $a - $f1c0))}]
    list $naive [expr {abs($naive - [code_of $f1r $f1c0]) >= 3}]
} {118 1}

test pick-2.3 {F1: TC linear in code would pick 132, >= 3 codes off} {
    set tc0 [expr {$f1s0 / (1.09 * 165.0)}]
    set tc1 [expr {$f1s255 / (0.94 * 165.0)}]
    set naive [expr {int(round(255.0 * $tc0 / ($tc0 - $tc1)))}]
    list $naive [expr {abs($naive - [code_of $f1r $f1c0]) >= 3}]
} {132 1}

test pick-2.4 {F1: S linear in code (c0 ignored) would pick 141} {
    set naive [expr {int(round(255.0 * $f1s0 / ($f1s0 - $f1s255)))}]
    list $naive [expr {abs($naive - [code_of $f1r $f1c0]) >= 3}]
} {141 1}

test pick-2.5 {F1: end-point slopes returned in volts} {
    set r [trim::pick $f1r $f1c0]
    # S0 = 70*127/1127000, S255 = -70*128/(1255*1127).
    list [expr {abs([dict get $r s0] - 70.0 * 127 / 1127000) < 1e-12}] \
        [expr {abs([dict get $r s255] + 70.0 * 128 / (1255 * 1127)) < 1e-12}]
} {1 1}

test pick-2.6 {F1: end-point TCs in ppm/degC, signed, normalised by own V(27)} {
    set r [trim::pick $f1r $f1c0]
    set tc0 [expr {1e6 * 70.0 * 127 / 1127000 / (1.09 * 165)}]
    set tc1 [expr {-1e6 * 70.0 * 128 / (1255 * 1127) / (0.94 * 165)}]
    list [format %.4f [dict get $r tc0_ppm]] [format %.4f $tc0] \
        [format %.4f [dict get $r tc255_ppm]] [format %.4f $tc1]
} {43.8599 43.8599 -40.8440 -40.8440}

test pick-2.7 {result dict has exactly the documented keys} {
    lsort [dict keys [trim::pick $f1r $f1c0]]
} {code s0 s255 tc0_ppm tc255_ppm}

test pick-2.8 {F1 construction at other zeros: 30, 200 for c0 = 1000} {
    set out {}
    foreach x {30 200} {
        lassign [slopes_g $x 1000.0] s0 s1
        lappend out [code_of [readings $s0 $s1 1.09 0.94] 1000]
    }
    set out
} {30 200}

# ---------------------------------------------------------------------------
# Unequal slopes in both orders, c0 = 1000.
# t = S0/(S0 - S255); code* = 255*t*c0/(c0 + 255*(1 - t)).
#   t = 1/4: 255000/4765     = 53.52  -> 54
#   t = 3/4: 191250/1063.75  = 179.79 -> 180

test pick-3.1 {S0 = +4 mV, S255 = -12 mV -> 54} {
    code_of [readings 0.004 -0.012] 1000
} 54

test pick-3.2 {S0 = +12 mV, S255 = -4 mV -> 180} {
    code_of [readings 0.012 -0.004] 1000
} 180

test pick-3.3 {S0 = -4 mV, S255 = +12 mV -> 54} {
    code_of [readings -0.004 0.012] 1000
} 54

test pick-3.4 {S0 = -12 mV, S255 = +4 mV -> 180} {
    code_of [readings -0.012 0.004] 1000
} 180

test pick-3.5 {c0 given as an integer string works the same} {
    code_of [readings 0.004 -0.012] 1000
} [code_of [readings 0.004 -0.012] 1000.0]

# ---------------------------------------------------------------------------
# Rounding at the edges and exact zeros, c0 = 1000.

test pick-4.1 {zero at 254.6 -> 255} {
    lassign [slopes_g 254.6 1000.0] s0 s1
    code_of [readings $s0 $s1] 1000
} 255

test pick-4.2 {zero at 0.4 -> 0} {
    lassign [slopes_g 0.4 1000.0] s0 s1
    code_of [readings $s0 $s1] 1000
} 0

test pick-4.3 {zero at 127.49 -> 127} {
    lassign [slopes_g 127.49 1000.0] s0 s1
    code_of [readings $s0 $s1] 1000
} 127

test pick-4.4 {zero at 127.51 -> 128} {
    lassign [slopes_g 127.51 1000.0] s0 s1
    code_of [readings $s0 $s1] 1000
} 128

test pick-4.5 {S0 exactly zero -> 0} {
    set r [dict create 0 {-40 1.0 27 1.001 125 1.0} \
        255 {-40 1.0 27 1.001 125 0.99}]
    code_of $r 1000
} 0

test pick-4.6 {S255 exactly zero -> 255} {
    set r [dict create 0 {-40 1.0 27 1.001 125 1.01} \
        255 {-40 1.0 27 1.001 125 1.0}]
    code_of $r 1000
} 255

test pick-4.7 {zero slope at both codes is an error} {
    set r [dict create 0 {-40 1.0 27 1.001 125 1.0} \
        255 {-40 1.0 27 1.001 125 1.0}]
    lindex [err {trim::pick $r 1000}] 0
} {TRIM DEGENERATE}

test pick-4.8 {readings at other codes and temperatures are ignored} {
    set r $f1r
    dict set r 127 27 5.0
    dict set r 0 85 -3.0
    code_of $r $f1c0
} 127

# ---------------------------------------------------------------------------
# pick failures.

test pick-5.1 {both slopes positive: no bracket} {
    err {trim::pick [readings 0.004 0.001] 1000}
} {{TRIM BRACKET} {codes 0 and 255 do not bracket zero: S0 = +0.004 V,\
    S255 = +0.001 V}}

test pick-5.2 {both slopes negative: no bracket} {
    lindex [err {trim::pick [readings -0.001 -0.004] 1000}] 0
} {TRIM BRACKET}

test pick-5.3 {code 255 at 125 degC missing} {
    set r [readings 0.004 -0.004]
    dict unset r 255 125
    err {trim::pick $r 1000}
} [list {TRIM MISSING} "missing reading: code 255 at 125 \u00b0C"]

test pick-5.4 {code 0 missing altogether} {
    set r [readings 0.004 -0.004]
    dict unset r 0
    lindex [err {trim::pick $r 1000}] 0
} {TRIM MISSING}

test pick-5.5 {code 0 at -40 degC missing} {
    set r [readings 0.004 -0.004]
    dict unset r 0 -40
    lindex [err {trim::pick $r 1000}] 0
} {TRIM MISSING}

foreach {n v} {1 abc 2 Inf 3 -Inf 4 NaN 5 {} 6 1.0x} {
    test pick-6.$n "V(27) = \"$v\" is not a finite number" {
        set r [readings 0.004 -0.004]
        dict set r 255 27 $v
        lindex [err {trim::pick $r 1000}] 0
    } {TRIM READING}
}

test pick-6.7 {V(27) = 0 is not positive} {
    set r [readings 0.004 -0.004]
    dict set r 0 27 0.0
    lindex [err {trim::pick $r 1000}] 0
} {TRIM READING}

test pick-6.8 {V(27) negative is not positive} {
    set r [readings 0.004 -0.004]
    dict set r 255 27 -1.0
    lindex [err {trim::pick $r 1000}] 0
} {TRIM READING}

test pick-6.9 {V(-40) not a number} {
    set r [readings 0.004 -0.004]
    dict set r 0 -40 volts
    lindex [err {trim::pick $r 1000}] 0
} {TRIM READING}

test pick-6.10 {V(125) NaN} {
    set r [readings 0.004 -0.004]
    dict set r 255 125 NaN
    lindex [err {trim::pick $r 1000}] 0
} {TRIM READING}

test pick-6.11 {readings not a dict} {
    lindex [err {trim::pick {a b c} 1000}] 0
} {TRIM READING}

foreach {n c0} {1 0 2 0.0 3 -1000 4 abc 5 {} 6 Inf 7 NaN} {
    test pick-7.$n "c0 = \"$c0\" is rejected" {
        lindex [err {trim::pick [readings 0.004 -0.004] $c0}] 0
    } {TRIM C0}
}

# ---------------------------------------------------------------------------
# read_file.

test read-1.1 {F1 file parses, extra code 127 kept} {
    set r [trim::read_file [case f1_c1000.txt]]
    list [lsort -integer [dict keys $r]] [dict get $r 0 27] \
        [dict get $r 255 125] [lsort -integer [dict keys [dict get $r 127]]]
} {{0 127 255} 1.09 0.930665091 {-40 27 125}}

test read-1.2 {F1 file picks 127} {
    code_of [trim::read_file [case f1_c1000.txt]] 1000
} 127

test read-1.3 {CRLF, tabs, leading zeros, +27 and 27.00 key as 27} {
    set r [trim::read_file [case forms.txt]]
    list [lsort -integer [dict keys $r]] [dict keys [dict get $r 0]] \
        [dict keys [dict get $r 255]] [dict get $r 17]
} {{0 17 255} {-40 27 125} {-40 27 125} {85.5 1.25}}

test read-1.4 {forms file: S0 = +4 mV, S255 = -4 mV, t = 1/2 -> 113} {
    # 127500/1127.5 = 113.08
    code_of [trim::read_file [case forms.txt]] 1000
} 113

test read-1.5 {missing reading parses but pick fails} {
    set r [trim::read_file [case missing_255_125.txt]]
    lindex [err {trim::pick $r 1000}] 0
} {TRIM MISSING}

foreach {n file code line} {
    1  garbled.txt       PARSE     7
    2  fields2.txt       PARSE     3
    3  fields4.txt       PARSE     4
    4  duplicate.txt     DUPLICATE 8
    5  code_fraction.txt PARSE     2
    6  code_range.txt    PARSE     2
    7  code_hex.txt      PARSE     2
    8  vref_hex.txt      PARSE     2
    9  vref_nan.txt      PARSE     2
    10 temp_garbled.txt  PARSE     2
} {
    test read-2.$n "$file fails naming line $line" {
        lassign [err {trim::read_file [case $file]}] ec msg
        list $ec [string match "*line $line:*" $msg]
    } [list [list TRIM $code] 1]
}

test read-3.1 {file with comments only} {
    lindex [err {trim::read_file [case comments_only.txt]}] 0
} {TRIM EMPTY}

test read-3.2 {empty file} {
    lindex [err {trim::read_file [case empty.txt]}] 0
} {TRIM EMPTY}

test read-3.3 {nonexistent file} {
    lindex [err {trim::read_file [case no_such_file.txt]}] 0
} {TRIM FILE}

# ---------------------------------------------------------------------------
# Script use.

test script-1.1 {F1 file: stdout is exactly "code = 127", exit 0} {
    lrange [run -c0 1000 [case f1_c1000.txt]] 0 1
} [list 0 "code = 127\n"]

test script-1.2 {F1 file: one-line summary on stderr} {
    set e [lindex [run -c0 1000 [case f1_c1000.txt]] 2]
    list [llength [split [string trimright $e \n] \n]] \
        [string match "*S0 = +7.8882 mV*S255 = -6.3349 mV*TC0 = +43.860\
            ppm/\u00b0C*TC255 = -40.844 ppm/\u00b0C*" $e]
} {1 1}

test script-1.3 {file before option works too} {
    lrange [run [case f1_c1000.txt] -c0 1000] 0 1
} [list 0 "code = 127\n"]

foreach {n args} {
    1  {-c0 1000 nobracket_pos.txt}
    2  {-c0 1000 nobracket_neg.txt}
    3  {-c0 1000 missing_255_125.txt}
    4  {-c0 1000 garbled.txt}
    5  {-c0 1000 fields2.txt}
    6  {-c0 1000 fields4.txt}
    7  {-c0 1000 empty.txt}
    8  {-c0 1000 comments_only.txt}
    9  {-c0 1000 no_such_file.txt}
    10 {-c0 1000 duplicate.txt}
    11 {-c0 0 f1_c1000.txt}
    12 {-c0 -1000 f1_c1000.txt}
    13 {-c0 abc f1_c1000.txt}
} {
    test script-2.$n "failure exits 1, no code line: $args" {
        lassign $args opt c0 file
        lassign [run $opt $c0 [case $file]] rc out e
        list $rc $out [string match "trim: *" $e] \
            [llength [split [string trimright $e \n] \n]]
    } {1 {} 1 1}
}

test script-2.14 {non-bracketing message names the failure} {
    lindex [run -c0 1000 [case nobracket_pos.txt]] 2
} "trim: codes 0 and 255 do not bracket zero: S0 = +0.004 V,\
    S255 = +0.001 V\n"

foreach {n args} {
    1 {}
    2 {-c0}
    3 {-c0 1000}
    4 {f1_c1000.txt}
    5 {-x -c0 1000 f1_c1000.txt}
    6 {-c0 1000 f1_c1000.txt f1_c1000.txt}
    7 {f1_c1000.txt -c0}
} {
    test script-3.$n "bad usage exits 2: {$args}" {
        set a {}
        foreach x $args {
            lappend a [expr {[string match *.txt $x] ? [case $x] : $x}]
        }
        lassign [run {*}$a] rc out e
        list $rc $out [string match "*usage:*" $e]
    } {2 {} 1}
}

cleanupTests
