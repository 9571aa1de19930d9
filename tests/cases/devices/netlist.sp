* the simulated leaf: extracted.spice's devices on a circuit that ngspice can solve
.subckt leaf vdd vss vref
vgp gp 0 0.8
vbc vbc 0 0.6
vsl sleep 0 0
rsa vdd sa 10k
X0 da gp sa vdd pch w=16 l=16
X1 sa gp da vdd pch w=16 l=16
X3 vref vbc da vdd pch w=64 l=4
X4 vref sleep vss vss nch w=0.42 l=4
.ends leaf
