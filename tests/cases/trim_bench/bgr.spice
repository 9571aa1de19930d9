.subckt bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 pd
* the code on the pins, read with 1 GOhm loads
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
bcode code vss v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6) + 128*v(t7))/v(vdd)
rcode code vss 1g
* V(125) - V(-40) = slope*(1/(888 + code) - 1/(888 + zero)), zero at code zero; the bow
* curv*(T + 40)*(T - 125) adds nothing to it
bref vref vss v = v0 + slope*(1/(888 + v(code)) - 1/(888 + zero))*(temper - 27)/165 + curv*(temper + 40)*(temper - 125)
rref vref vss 1meg
.ends bgr
