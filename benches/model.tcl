#!/usr/bin/env tclsh
set root [pwd]
source [file join $root model fit.tcl]
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($v)]} {
        puts stderr "model bench: $v is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set osdi [file join $root build model bgr.osdi]
if {![file exists $osdi]} {
    puts stderr "model bench: $osdi is missing (make model)"
    exit 1
}
set temps {-40 -15 10 27 50 75 100 125}
set nt [llength $temps]

# Write a deck (circuit lines, then a .control body) at the corner's supply plus dv for each part of
# the control, run ngspice on them at once and return what they printed, in the parts' order.  Each
# part sets every condition that it needs.
proc simulate_parts {name circuit parts {dv 0}} {
    global root dir
    set decks {}
    set index 0
    foreach control $parts {
        incr index
        set deck [file join $dir [expr {[llength $parts] == 1 ? $name : "${name}_$index"}].sp]
        set f [open $deck w]
        puts $f "* model bench: $name"
        puts $f ".include $::env(SIGNOFF_HEADER)"
        puts $f ".include $::env(SIGNOFF_NETLIST)"
        puts $f ".include $root/benches/trim_drv.inc"
        puts $f ".param vddm={vdd + $dv}"
        puts $f "vdd vdd 0 {vddm}"
        puts $f $circuit
        puts $f ".control"
        puts $f "set numdgt=12"
        puts $f "set wr_singlescale"
        puts $f $control
        puts $f ".endc"
        puts $f ".end"
        close $f
        lappend decks $deck
    }
    return [join [ngspice_parallel "model bench" $decks] \n]
}

proc simulate {name circuit control {dv 0}} {
    return [simulate_parts $name $circuit [list $control] $dv]
}

# Tagged records of a log, or stop the bench
proc records {out tag nvalues count} {
    if {[catch {fit::records $out $tag $nvalues $count} res]} {
        puts stderr "model bench: $res"
        exit 1
    }
    return $res
}

# Columns of a wrdata file (one scale), or stop the bench
proc columns {path ncolumns} {
    if {[catch {fit::columns $path $ncolumns} res]} {
        puts stderr "model bench: $res"
        exit 1
    }
    return $res
}

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# Set NAME0 .. NAME2, a polynomial in temperature, in the parameter dict
proc set_poly {name temps values} {
    global params
    lassign [fit::poly $temps $values] c0 c1 c2
    dict set params ${name}0 $c0
    dict set params ${name}1 $c1
    dict set params ${name}2 $c2
}

# PASSIVE PARTS OF THE DRAWN CORE
# The amplifier's tails are off (vbp at vdd), so the array and the resistors carry only the
# bench's currents.  vc is held at V(vb), as the CTAT loop holds it, so every switch of R4 sees its
# running voltages (leakage at 125 C included); vref is held at 1 V across R2.  The bias block runs
# alone on its own supply for the supply current.
proc passive {} {
    global temps nt params
    set circuit {
vbp vbp 0 {vddm}
xdut vdd 0 vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0
rao ao 0 1meg
ia vdd va dc 1u
ib vdd vb dc 1u
ie3 vdd e3 dc 30n
evc vcx 0 vb 0 1
vmc vcx vc 0
vref vref 0 1
vddb vddb 0 {vddm}
xbias vddb 0 vbpb vbnb vbcb 0 sleepb runb bgr_bias
}
    set parts {}
    foreach code {0 1 2 4 8 16 32 64 128} {
        set ctl "alterparam trim_drv code=$code\nreset\n"
        foreach t $temps {
            append ctl "set temp=$t\nop\necho \"r34 $code $t\"\nprint v(vc) i(vmc)\n"
        }
        lappend parts $ctl
    }
    foreach scale {1 0.7 1.5} {
        set ctl "alterparam trim_drv code=128\nreset\n"
        append ctl "alter ia dc=[expr {$scale * 1e-6}]\nalter ib dc=[expr {$scale * 1e-6}]\n"
        append ctl "alter ie3 dc=[expr {$scale * 30e-9}]\n"
        foreach t $temps {
            append ctl "set temp=$t\nop\necho \"pnp $scale $t\"\nprint v(va) v(xdut.e1) v(vb) v(e3) i(vref) i(vddb)\n"
        }
        lappend parts $ctl
    }
    set out [simulate_parts passive $circuit $parts]

    # R3 + R4 at code 0, R4's weights at 27 C and their common TC
    foreach rec [records $out r34 2 [expr {9 * $nt}]] {
        lassign $rec code t v i
        set rc($code,$t) [expr {$v / $i}]
    }
    set r0 {}
    set lsbs {}
    foreach t $temps {
        lappend r0 $rc(0,$t)
        set byc [dict create]
        foreach code {0 1 2 4 8 16 32 64 128} {
            dict set byc $code $rc($code,$t)
        }
        if {[catch {fit::weights $byc} wt($t)]} {
            fail "R4 at $t C: $wt($t)"
        }
        lappend lsbs [dict get $wt($t) lsb]
    }
    set_poly r34 $temps $r0
    for {set i 0} {$i < 8} {incr i} {
        dict set params w$i [lindex [dict get $wt(27) w] $i]
    }
    set rel {}
    foreach l $lsbs {
        lappend rel [expr {$l / [dict get $wt(27) lsb]}]
    }
    lassign [fit::poly $temps $rel] - tw1 tw2
    dict set params tw1 $tw1
    dict set params tw2 $tw2
    set worst 0.0
    foreach t $temps {
        set e [fit::weight_error $wt($t)]
        if {$e > $worst} {
            set worst $e
        }
    }
    dict set params weight_err $worst
    dict set params lsb [dict get $wt(27) lsb]

    # R1 and R2 at 1 uA and 1 V; V_EB(T) of Q1, Q2 and Q3 at three currents
    set r1s {}
    set r2s {}
    set ibias {}
    foreach rec [records $out pnp 6 [expr {3 * $nt}]] {
        lassign $rec scale t va e1 vb e3 iref ivdd
        set pv($scale,$t) [list $e1 $vb $e3]
        if {$scale == 1} {
            lappend r1s [expr {($va - $e1) / 1e-6}]
            lappend r2s [expr {-1.0 / $iref}]
            lappend ibias [expr {-$ivdd}]
        }
    }
    set_poly r1 $temps $r1s
    set_poly r2 $temps $r2s
    foreach q {q1 q2 q3} k {0 1 2} iref {1e-6 1e-6 30e-9} {
        set vebs {}
        set ns {}
        foreach t $temps {
            lappend vebs [lindex $pv(1,$t) $k]
            lappend ns [fit::ideality $t [lindex $pv(0.7,$t) $k] 0.7 [lindex $pv(1.5,$t) $k] 1.5]
        }
        lassign [fit::veb $temps $vebs] vg0 eta veb0
        dict set params vg0$q $vg0
        dict set params eta$q $eta
        dict set params veb0$q $veb0
        dict set params iref$q $iref
        set_poly n$q $temps $ns
    }
    return $ibias
}

# PTAT COPIES
# The amplifier's output ao is swept with va, vb and vref held at the operating point op; the
# ratios are read where I(va) is op's I_A.  Returns a dict per temperature: ao kab kp idd.
proc ptat_copies {name temps op {dv 0}} {
    global dir
    set circuit {
xbias vdd 0 vbp vbn vbc 0 sleep run bgr_bias
xptat vdd 0 vbc ao va vb vref sleep run bgr_ptat
vao ao 0 0.4
vva va 0 0.7
vvb vb 0 0.7
vvr vref 0 1
}
    set parts {}
    foreach t $temps {
        set ctl "set temp=$t\nalter vva dc=[dict get $op $t va]\nalter vvb dc=[dict get $op $t vb]\n"
        append ctl "alter vvr dc=[dict get $op $t vref]\ndc vao 0.25 0.55 0.004\n"
        append ctl "wrdata $dir/${name}_$t.txt i(vva) i(vvb) i(vvr) i(vdd)\n"
        lappend parts $ctl
    }
    simulate_parts $name $circuit $parts $dv
    set res [dict create]
    foreach t $temps {
        set ao {}
        foreach col {ia ib ir idd} {
            set $col {}
        }
        foreach row [columns $dir/${name}_$t.txt 5] {
            lassign $row x a b r d
            lappend ao $x
            lappend ia $a
            lappend ib $b
            lappend ir $r
            lappend idd [expr {-$d}]
        }
        set target [dict get $op $t ia]
        if {[catch {
            set at [fit::crossing $ao $ia $target]
            dict set res $t [dict create ao $at kab [expr {[fit::interp $ao $ib $at] / $target}] \
                kp [expr {[fit::interp $ao $ir $at] / $target}] idd [fit::interp $ao $idd $at]]
        } err]} {
            fail "PTAT copies at $t C: $err"
        }
    }

    # K_P's slope with Vref (the copy's output conductance), 0.1 V apart at that ao
    set ctl ""
    foreach t $temps {
        append ctl "set temp=$t\nalter vao dc=[dict get $res $t ao]\nalter vva dc=[dict get $op $t va]\n"
        append ctl "alter vvb dc=[dict get $op $t vb]\n"
        foreach step {0 1} {
            append ctl "alter vvr dc=[expr {[dict get $op $t vref] + 0.1 * $step}]\nop\n"
            append ctl "echo \"kpv $t $step\"\nprint i(vva) i(vvr)\n"
        }
    }
    set out [simulate ${name}_vref $circuit $ctl $dv]
    foreach rec [records $out kpv 2 [expr {2 * [llength $temps]}]] {
        lassign $rec t step ia ir
        set kp($t,$step) [expr {$ir / $ia}]
    }
    foreach t $temps {
        dict set res $t kpv [expr {($kp($t,1) - $kp($t,0)) / 0.1}]
        dict set res $t vref [dict get $op $t vref]
    }
    return $res
}

# CTAT GENERATOR
# Its loop is closed through the core's R3 + R4, vb and vref are held at op, and Q3 is fed by its
# copy as in the reference.  Returns records {code temp I_C I_3 I_ref V_C V_B I_dd}.
proc ctat_copies {name temps ops codes {dv 0}} {
    set circuit {
xbias vdd 0 vbp vbn vbc 0 sleep run bgr_bias
xctat vdd 0 vbp vbc vb vc vcd e3c vrc sleep run bgr_ctat
vmc vcd vc 0
vm3 e3c e3 0
vmr vrc vref 0
xdut vdd 0 vdd ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
rao ao 0 1meg
vvb vb 0 0.7
vvr vref 0 1
}
    set parts {}
    foreach code $codes {
        set ctl "alterparam trim_drv code=$code\nreset\n"
        foreach t $temps {
            set op [dict get $ops $code $t]
            foreach step {0 1} {
                if {$step == 1 && $code != 128} continue
                append ctl "set temp=$t\nalter vvb dc=[dict get $op vb]\n"
                append ctl "alter vvr dc=[expr {[dict get $op vref] + 0.1 * $step}]\nop\n"
                append ctl "echo \"ctat $code $t $step [dict get $op vref]\"\n"
                append ctl "print i(vmc) i(vm3) i(vmr) v(vc) v(vb) i(vdd)\n"
            }
        }
        lappend parts $ctl
    }
    set out [simulate_parts $name $circuit $parts $dv]
    set n [expr {([llength $codes] + ("128" in $codes)) * [llength $temps]}]
    records $out ctat 6 $n
}

# AMPLIFIER
# Pair 1's input vb is swept with ao held where the PTAT copies carry I_A; the amplifier balances
# where ao's source carries no current.  va sets e1 through R1 and Q1; e3 is held at two levels
# 2 mV apart, so V_A - V_B = V_os + k*(V_E1 - V_E3) gives k and V_os.  Returns a dict per
# temperature: vos k idd.
proc amplifier {name temps op ptat {dv 0}} {
    global dir
    set circuit {
xbias vdd 0 vbp vbn vbc 0 sleep run bgr_bias
xdut vdd 0 vbp ao va vb e3 0 0 t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
vao ao 0 0.4
vva va 0 0.7
vvb vb 0 0.7
ve3 e3 0 0.6
}
    set parts {}
    foreach t $temps {
        set vb [dict get $op $t vb]
        set ctl "set temp=$t\nalter vao dc=[dict get $ptat $t ao]\nalter vva dc=[dict get $op $t va]\n"
        foreach step {0 1} {
            set e3 [expr {[dict get $op $t e3] + 0.002 * $step}]
            append ctl "alter ve3 dc=$e3\nalter vvb dc=$vb\nop\necho \"amp $t $step\"\n"
            append ctl "print v(xdut.e1) v(e3) v(va) i(vdd)\n"
            append ctl "dc vvb [expr {$vb - 0.012}] [expr {$vb + 0.012}] 0.002\n"
            append ctl "wrdata $dir/${name}_${t}_$step.txt i(vao)\n"
        }
        lappend parts $ctl
    }
    set out [simulate_parts $name $circuit $parts $dv]
    foreach rec [records $out amp 4 [expr {2 * [llength $temps]}]] {
        lassign $rec t step e1 e3 va idd
        set xs {}
        set ys {}
        foreach row [columns $dir/${name}_${t}_$step.txt 2] {
            lappend xs [lindex $row 0]
            lappend ys [lindex $row 1]
        }
        if {[catch {fit::crossing $xs $ys} vbnull]} {
            fail "amplifier at $t C: $vbnull"
        }
        set amp($t,$step) [list [expr {$va - $vbnull}] [expr {$e1 - $e3}] [expr {-$idd}]]
    }
    set res [dict create]
    foreach t $temps {
        lassign $amp($t,0) vab0 x0 idd
        lassign $amp($t,1) vab1 x1
        set k [expr {($vab1 - $vab0) / ($x1 - $x0)}]
        dict set res $t [dict create vos [expr {$vab0 - $k * $x0}] k $k idd $idd]
    }
    return $res
}

# FIT
set params [dict create]
set ibias [passive]

# first operating point: the plan's ratios, no offsets
foreach {name value} {kab 1.0 kp 0.9725 kpv 0.0 kq3 0.04375 kc 2.187 kcv 0.0 vos 0.0 kamp 0.230769 vosc 0.0} {
    set_poly $name {-40 27 125} [list $value $value $value]
}
foreach name {kc kq3 vosc} {
    dict set params ${name}i 0.0
    dict set params ${name}it 0.0
}
dict set params psrr 0.0
dict set params vdd0 $vdd
proc operating_points {} {
    global params temps vdd
    set ops [dict create]
    foreach code {0 128 255} {
        foreach t $temps {
            dict set ops $code $t [fit::solve $params $t $code $vdd]
        }
    }
    return $ops
}
set ops [operating_points]

# The copies and the amplifier at the operating points ops (code -> temperature -> dict); sets
# their parameters and returns the PTAT and amplifier results and the CTAT bench's supply current.
proc active {pass ops} {
    global params temps
    set op [dict get $ops 128]
    set ptat [ptat_copies ptat$pass $temps $op]

    # K_P and K_C are taken at Vref = 1 V; their slopes with Vref go with them
    foreach name {kab kp kpv} {
        set values {}
        foreach t $temps {
            set value [dict get $ptat $t $name]
            if {$name eq "kp"} {
                set value [expr {$value - [dict get $ptat $t kpv] * ([dict get $ptat $t vref] - 1.0)}]
            }
            lappend values $value
        }
        set_poly $name $temps $values
    }

    # the CTAT copies at codes 128, 0 and 255, each at its own operating point, and at code 128
    # with 0.1 V more on vref.  K_C, K_3 and the CTAT offset move a little with I_C (the code): a
    # fourth term in I_C.
    set recs [ctat_copies ctat$pass $temps $ops {128 0 255}]
    set kcvs {}
    foreach rec $recs {
        lassign $rec code t step vref ic i3 ir vc vb idd
        set kcread($code,$t,$step) [expr {$ir / $ic}]
    }
    foreach t $temps {
        set kcv($t) [expr {($kcread(128,$t,1) - $kcread(128,$t,0)) / 0.1}]
        lappend kcvs $kcv($t)
    }
    set_poly kcv $temps $kcvs
    set rows {}
    set kc {}
    set kq3 {}
    set vosc {}
    foreach rec $recs {
        lassign $rec code t step vref ic i3 ir vc vb idd
        if {$step != 0} continue
        lappend kc [expr {$ir / $ic - $kcv($t) * ($vref - 1.0)}]
        lappend kq3 [expr {$i3 / $ic}]
        lappend vosc [expr {$vc - $vb}]
        set dt [expr {$t - 27.0}]
        set dic [expr {$ic / 1e-6 - 0.6}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}] $dic [expr {$dic * $dt}]]
        if {$code == 128} {
            set iddctat($t) [expr {-$idd}]
        }
    }
    foreach name {kc kq3 vosc} {
        lassign [fit::lsq $rows [set $name]] c0 c1 c2 c3 c4
        dict set params ${name}0 $c0
        dict set params ${name}1 $c1
        dict set params ${name}2 $c2
        dict set params ${name}i $c3
        dict set params ${name}it $c4
        set worst 0.0
        foreach row $rows value [set $name] {
            set r [expr {$value - ($c0 + [lindex $row 1] * $c1 + [lindex $row 2] * $c2 + [lindex $row 3] * $c3 + [lindex $row 4] * $c4)}]
            if {abs($r) > abs($worst)} {
                set worst $r
            }
        }
        puts stderr "fit $name residual $worst"
    }

    set amp [amplifier amp$pass $temps $op $ptat]
    foreach name {vos k} key {vos kamp} {
        set values {}
        foreach t $temps {
            lappend values [dict get $amp $t $name]
        }
        set_poly $key $temps $values
    }
    return [list $ptat $amp [array get iddctat]]
}

# Two passes: the first at an operating point from the plan's ratios, the second at the one that
# the first fit gives, so that every block is read at its running voltages and currents.
foreach pass {1 2} {
    lassign [active $pass $ops] ptat amp iddlist
    array set iddctat $iddlist
    if {$pass == 1} {
        set ops [operating_points]
    }
}

# supply current: the bias block once, the PTAT, CTAT and amplifier benches each less the bias
set idds {}
foreach t $temps b $ibias {
    lappend idds [expr {[dict get $ptat $t idd] + $iddctat($t) + [dict get $amp $t idd] - 2.0 * $b}]
}
set_poly idd $temps $idds

# SUPPLY DEPENDENCE
# The copies and both amplifiers again at 27 C and 0.1 V more supply: the change of each
# parameter there, carried through the equations, is Vref's relative change per volt.
set op27 [dict create 27 [dict get $ops 128 27]]
set hi $params
set ptat_hi [ptat_copies ptat_hi 27 $op27 0.1]
foreach name {kab kp} {
    dict set hi ${name}0 [expr {[dict get $hi ${name}0] + [dict get $ptat_hi 27 $name] - [dict get $ptat 27 $name]}]
}
set rec [lindex [ctat_copies ctat_hi 27 [dict create 128 $op27] 128 0.1] 0]
lassign $rec - - - vref ic i3 ir vc vb
set dic [expr {$ic / 1e-6 - 0.6}]
set measured [list [expr {$ir / $ic - [fit::poly_of $params kcv 27] * ($vref - 1.0)}] [expr {$i3 / $ic}] [expr {$vc - $vb}]]
foreach name {kc kq3 vosc} value $measured {
    set fitted [expr {[fit::poly_of $params $name 27] + [dict get $params ${name}i] * $dic}]
    dict set hi ${name}0 [expr {[dict get $hi ${name}0] + $value - $fitted}]
}
set amp_hi [amplifier amp_hi 27 $op27 $ptat_hi 0.1]
foreach name {vos k} key {vos kamp} {
    dict set hi ${key}0 [expr {[dict get $hi ${key}0] + [dict get $amp_hi 27 $name] - [dict get $amp 27 $name]}]
}
set vlo [dict get [fit::solve $params 27 128 $vdd] vref]
set vhi [dict get [fit::solve $hi 27 128 $vdd] vref]
dict set params psrr [expr {($vhi - $vlo) / (0.1 * $vlo)}]

# POWER-DOWN
# The whole reference with pd high, from a transient (an operating point with every device off can
# fail and silently turn into a transient one): the supply current at the end is leakage, fitted as
# ipdf + ipd0*exp(ipdt*dT) through -40, 27 and 125 C, with the floor ipdf taken at -40 C, where the
# exponential part is a few per cent of it.
set pdtemps {-40 27 125}
set ctl ""
foreach t $pdtemps {
    append ctl "set temp=$t\ntran 0.5u 200u uic\nmeas tran ipd avg i(vdd) from=180u to=200u\n"
    append ctl "meas tran vpd avg v(vref) from=180u to=200u\necho \"pd $t \$&ipd \$&vpd\"\n"
}
set out [simulate pd_transistors "
.include $root/spice/bgr.spice
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 vdd bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
" $ctl]
foreach rec [records $out pd 0 [llength $pdtemps]] {
    lassign $rec t i v
    set ipd($t) [expr {-$i}]
    set vpd($t) $v
}
if {!($ipd(-40) > 0 && $ipd(27) > $ipd(-40) && $ipd(125) > $ipd(27))} {
    fail "power-down current $ipd(-40), $ipd(27), $ipd(125) A at -40, 27, 125 C: no leakage that grows with temperature"
}
dict set params ipdf $ipd(-40)
dict set params ipd0 [expr {$ipd(27) - $ipd(-40)}]
dict set params ipdt [expr {log(($ipd(125) - $ipd(-40)) / ($ipd(27) - $ipd(-40))) / 98.0}]

# THE MODEL AGAINST THE TRANSISTORS
# Vref from -40 to 125 C in 5 C steps at codes 0, 128 and 255, 10 pF on vref, once with the
# compiled model and once with the whole reference (every block as the configuration gives it).
set card ".model bgrm bgr_model"
foreach {key value} $params {
    if {$key in {weight_err lsb}} continue
    append card "\n+ $key=$value"
}
# the fitted card, for records that run the model alone (make model-codes)
set f [open [file join $dir bgr_model.card] w]
puts $f $card
close $f

set sweeps {}
foreach code {0 128 255} {
    lappend sweeps "alterparam trim_drv code=$code\nreset\ndc temp -40 125 5\nwrdata $dir/SIDE_$code.txt v(vref)\n"
}
simulate_parts transistors "
.include $root/spice/bgr.spice
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
" [string map {SIDE transistors} $sweeps]
simulate model "
$card
nmodel vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgrm
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
" "pre_osdi $osdi\n[join [string map {SIDE model} $sweeps] {}]"

set worst 0.0
foreach code {0 128 255} {
    set tr [columns $dir/transistors_$code.txt 2]
    set md [columns $dir/model_$code.txt 2]
    if {[llength $tr] != 34 || [llength $md] != 34} {
        fail "code $code: [llength $tr] and [llength $md] points, not 34"
    }
    set err($code) 0.0
    foreach a $tr b $md {
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-6} {
            fail "code $code: temperatures [lindex $a 0] and [lindex $b 0] differ"
        }
        set e [expr {1000.0 * ([lindex $b 1] - [lindex $a 1])}]
        if {abs($e) > abs($err($code))} {
            set err($code) $e
        }
    }
    if {abs($err($code)) > $worst} {
        set worst [expr {abs($err($code))}]
    }
}

# the model in power-down against the transistors' leakage and Vref at the three temperatures
set ctl ""
foreach t $pdtemps {
    append ctl "set temp=$t\nop\nlet ipm = i(vdd)\nlet vpm = v(vref)\necho \"pd $t \$&ipm \$&vpm\"\n"
}
set out [simulate pd_model "
$card
nmodel vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 vdd bgrm
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
" "pre_osdi $osdi\n$ctl"]
set pd_err 0.0
set pd_vref 0.0
foreach rec [records $out pd 0 [llength $pdtemps]] {
    lassign $rec t i v
    set e [expr {100.0 * (-$i - $ipd($t)) / $ipd($t)}]
    if {abs($e) > abs($pd_err)} {
        set pd_err $e
    }
    set d [expr {1000.0 * abs($v - $vpd($t))}]
    if {$d > $pd_vref} {
        set pd_vref $d
    }
}

# FIGURES
puts "err_max_mv = $worst"
foreach code {0 128 255} {
    puts "err_code${code}_mv = $err($code)"
}
puts "weight_err_lsb = [dict get $params weight_err]"
puts "pd_idd_err_pct = $pd_err"
puts "pd_vref_err_mv = $pd_vref"
puts "r_lsb_ohm = [dict get $params lsb]"
foreach {key value} $params {
    if {$key in {weight_err lsb}} continue
    puts "param_$key = $value"
}
