.subckt ron_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss t0 t1 t2 t3 t4 t5 t6 t7 ron_core
rref vref vss 1meg
.ends ron_bgr

.subckt ron_core vdd vss t0 t1 t2 t3 t4 t5 t6 t7
* pin loads
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
* I_C into the top of R4
ichain vdd xres_n4 {ichain}
* A switch's conductance is exactly 1/rs or 1/rb when its bit, read against half the supply, turns
* it on, and goff otherwise.
* BIT 7
rseg7 xres_n4 xres_m7 {128*rlsb*(1 + e7)}
bser7 xres_m7 xres_b7 i = v(xres_m7, xres_b7)*(u(v(t7) - v(vdd)/2)/rs7 + goff)
bbyp7 xres_n4 xres_b7 i = v(xres_n4, xres_b7)*((1 - u(v(t7) - v(vdd)/2))/rb7 + goff)
ilk7 xres_b7 vss {lk7}
* BIT 6
rseg6 xres_b7 xres_m6 {64*rlsb*(1 + e6)}
bser6 xres_m6 xres_b6 i = v(xres_m6, xres_b6)*(u(v(t6) - v(vdd)/2)/rs6 + goff)
bbyp6 xres_b7 xres_b6 i = v(xres_b7, xres_b6)*((1 - u(v(t6) - v(vdd)/2))/rb6 + goff)
ilk6 xres_b6 vss {lk6}
* BIT 5
rseg5 xres_b6 xres_m5 {32*rlsb*(1 + e5)}
bser5 xres_m5 xres_b5 i = v(xres_m5, xres_b5)*(u(v(t5) - v(vdd)/2)/rs5 + goff)
bbyp5 xres_b6 xres_b5 i = v(xres_b6, xres_b5)*((1 - u(v(t5) - v(vdd)/2))/rb5 + goff)
ilk5 xres_b5 vss {lk5}
* BIT 4
rseg4 xres_b5 xres_m4 {16*rlsb*(1 + e4)}
bser4 xres_m4 xres_b4 i = v(xres_m4, xres_b4)*(u(v(t4) - v(vdd)/2)/rs4 + goff)
bbyp4 xres_b5 xres_b4 i = v(xres_b5, xres_b4)*((1 - u(v(t4) - v(vdd)/2))/rb4 + goff)
ilk4 xres_b4 vss {lk4}
* BIT 3
rseg3 xres_b4 xres_m3 {8*rlsb*(1 + e3)}
bser3 xres_m3 xres_b3 i = v(xres_m3, xres_b3)*(u(v(t3) - v(vdd)/2)/rs3 + goff)
bbyp3 xres_b4 xres_b3 i = v(xres_b4, xres_b3)*((1 - u(v(t3) - v(vdd)/2))/rb3 + goff)
ilk3 xres_b3 vss {lk3}
* BIT 2
rseg2 xres_b3 xres_m2 {4*rlsb*(1 + e2)}
bser2 xres_m2 xres_b2 i = v(xres_m2, xres_b2)*(u(v(t2) - v(vdd)/2)/rs2 + goff)
bbyp2 xres_b3 xres_b2 i = v(xres_b3, xres_b2)*((1 - u(v(t2) - v(vdd)/2))/rb2 + goff)
ilk2 xres_b2 vss {lk2}
* BIT 1
rseg1 xres_b2 xres_m1 {2*rlsb*(1 + e1)}
bser1 xres_m1 xres_b1 i = v(xres_m1, xres_b1)*(u(v(t1) - v(vdd)/2)/rs1 + goff)
bbyp1 xres_b2 xres_b1 i = v(xres_b2, xres_b1)*((1 - u(v(t1) - v(vdd)/2))/rb1 + goff)
ilk1 xres_b1 vss {lk1}
* BIT 0
rseg0 xres_b1 xres_m0 {1*rlsb*(1 + e0)}
bser0 xres_m0 vss i = v(xres_m0, vss)*(u(v(t0) - v(vdd)/2)/rs0 + goff)
bbyp0 xres_b1 vss i = v(xres_b1, vss)*((1 - u(v(t0) - v(vdd)/2))/rb0 + goff)
.ends ron_core
