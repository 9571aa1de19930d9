.subckt su_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xbias vdd vss su_bias
* Vref: its running value from the DC operating point, a known wave from 0 V in the transient
vref vref vss dc {vf} pwl(0 0 {ta} {va} {tb} {vb} {tc} {vc})
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends su_bgr

.subckt su_bias vdd vss
* the voltage across R_B and the start-up gate, in the same way
vnrb nrb vss dc {bf} pwl(0 0 {tba} {vba} {tbb} {vbb} {tbc} {vbc})
rnrb nrb vss 1meg
vsu su vss dc {sudc} pwl(0 0 {tsa} {vsa} {tsb} {vsb} {tsc} {vsc})
rsu su vss 1meg
.ends su_bias
