* known_loops: two ideal two-pole loops with the node and probe names of benches/stab.sp, for the
* test of stab's loop-gain measurement (tests/benches/stab.test).  Each loop: the driven side b
* feeds a transconductance gm1 into R1 || C1 (v(n1) = -gm1*R1*v(b)), then gm2 into the driving side a
* (v(a) = -A0*v(b) at DC: negative feedback), loaded
* by RA || CA and by RB at b (a and b meet through the probe's 0 V source).
*   T(s) = gm1*R1*gm2*(RA || RB) / ((1 + s R1 C1) (1 + s (RA || RB) CA))
* Parameters: a0p, f1p, f2p for the PTAT-named loop; a0c, f1c, f2c for the CTAT-named one.
.param a0p=1000 f1p=10 f2p=100k a0c=300 f1c=50 f2c=40k
.param r1=1meg ra=200k rb=200k gm1=1m twopi=6.283185307179586
.param rpar={ra*rb/(ra+rb)}
* PTAT-named loop: driving side aoa, driven side aob
gp1 n1p 0 aob 0 {gm1}
rp1 n1p 0 {r1}
cp1 n1p 0 {1/(twopi*f1p*r1)}
gp2 0 aoa n1p 0 {a0p/(gm1*r1*rpar)}
rpa aoa 0 {ra}
cpa aoa 0 {1/(twopi*f2p*rpar)}
rpb aob 0 {rb}
vprp aob aoa dc 0 ac 0
iprp 0 aob dc 0 ac 0
* CTAT-named loop: driving side vcd, driven side vc
gc1 n1c 0 vc 0 {gm1}
rc1 n1c 0 {r1}
cc1 n1c 0 {1/(twopi*f1c*r1)}
gc2 0 vcd n1c 0 {a0c/(gm1*r1*rpar)}
rca vcd 0 {ra}
cca vcd 0 {1/(twopi*f2c*rpar)}
rcb vc 0 {rb}
vprc vc vcd dc 0 ac 0
iprc 0 vc dc 0 ac 0
