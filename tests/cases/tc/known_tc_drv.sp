* known_tc_drv: the Vref of known_tc_pins.sp, with the pins driven as benches/bracket.sp drives the
* macro (benches/trim_drv.inc, code by alterparam), for tests/benches/tc.test.
*   Vref = 1 V + TC(code)*1e-6*(T - 27 C), TC(code) = a + b*code + d*(code >= 128)
.param vdd=1.8 a=-200 b=1.6 d=0
vdd vdd 0 {vdd}
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0
* the pins' code, read with 1 GOhm loads (no current through the 1 kOhm)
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
