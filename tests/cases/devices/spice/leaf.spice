.subckt leaf vdd vss vref
xma da gp sa vdd pch w=32 l=16
xmac vref vbc da vdd pch w=64 l=4
xmoff vref sleep vss vss nch w=0.42 l=4
* two devices in parallel: a list cannot tell them apart
xmt1 vdd gp t vdd pch w=2 l=4
xmt2 vdd gp t vdd pch w=2 l=4
rs vdd sa 100k
.ends leaf
