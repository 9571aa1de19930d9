.subckt curv_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
bref vref vss v = v0 + a*(temper - 27) + c*(temper - 27)*(temper - 27)
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends curv_bgr
