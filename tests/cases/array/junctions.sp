.subckt arr_core vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7
* Q1 (m1 units, behind R1) and Q2 (m2 units) as ideal emitter junctions with emission coefficient nd
r1 va e1 80k
d1 e1 vss arr_junction area={m1}
d2 vb vss arr_junction area={m2}
.model arr_junction d is=1e-17 n={nd}
* the other ports' loads
d3 e3 vss arr_junction
rvc vc vss 200k
rvref vref vss 1meg
rbp vbp vss 1meg
.ends arr_core
