* known_dips: Vref as a piecewise-linear wave with the bench's node name, for tests/benches/dips.test.
* Its DC value vf is the operating point; in the transient it falls to va from 10 to 12 us, stays
* there until th (32 us, the supply's return), and rises to vc at tc and to vd at td.  tc moves with
* the dip level (tc0 = 82 us at 0 V, 10 us earlier for each 0.4 V), so each run's crossing is known.
.param vdd=1.8 vdip=0 vf=1 va=0 vc=1 vd=1 th=32u tc0=82u tslope=25u
.param tc={tc0 - tslope*vdip} td={tc + 10u}
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {vdip} 31u {vdip} 32u {vdd})
.subckt dip_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
vref vref vss dc {vf} pwl(0 {vf} 10u {vf} 12u {va} {th} {va} {tc} {vc} {td} {vd})
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends dip_bgr
