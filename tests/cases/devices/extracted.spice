* leaf, extracted
.subckt leaf vdd vss vref
X0 da gp sa vdd pch ad=1 as=1 w=16 l=16
X1 sa gp da vdd pch ad=1 as=1 w=16 l=16
X2 sa sa sa vdd pch w=16 l=1
X3 vref vbc da vdd
+ pch w=64 l=4
X4 vref sleep vss vss nch w=0.42 l=4
X5 vdd gp t vdd pch w=4 l=4
X6 vdd sa vss resmodel l=100
.ends leaf
