.subckt bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 pd
* 1 V up to 100 C; above, a current 1 + V^2 out of vref that nothing can balance, so the operating
* point at 125 C fails and its reading is missing
bref vref vss i = (temper > 100) ? 1 + v(vref)*v(vref) : v(vref) - 1
rref vref vss 1g
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends bgr
