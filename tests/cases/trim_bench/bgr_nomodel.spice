.subckt bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 pd
* a device whose model is defined nowhere, so ngspice fails on the netlist
d1 vref vss nomodel
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends bgr
