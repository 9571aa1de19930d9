.subckt bgr vdd vss vref
xptat vdd vss vref leaf
.ends bgr
