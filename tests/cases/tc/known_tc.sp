* known_tc: a Vref whose end-point TC is known at every code, for tests/benches/tc.test; its pins
* t0..t7 are driven by pins_direct.sp (as benches/codes.sp drives the macro) or pins_drv.sp (as
* benches/bracket.sp does).
*   Vref = 1 V + TC(code)*1e-6*(T - 27 C), TC(code) = a + b*code + d*(code >= 128)
* so the end-point TC 1e6*(V(125) - V(-40))/(V(27)*165) is TC(code) exactly; every step is b but the
* step 127 -> 128, which is b + d.
.param vdd=1.8 a=-200 b=1.6 d=0
vdd vdd 0 {vdd}
* the pins' code, read with 1 GOhm loads (no current through the drivers' 1 kOhm)
rl0 t0 0 1g
rl1 t1 0 1g
rl2 t2 0 1g
rl3 t3 0 1g
rl4 t4 0 1g
rl5 t5 0 1g
rl6 t6 0 1g
rl7 t7 0 1g
bcode code 0 v = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6) + 128*v(t7))/v(vdd)
rcode code 0 1g
bref vref 0 v = 1 + (a + b*v(code) + d*u(v(code) - 127.5))*1e-6*(temper - 27)
rref vref 0 1meg
