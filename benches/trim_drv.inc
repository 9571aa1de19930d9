.subckt trim_drv vdd t0 t1 t2 t3 t4 t5 t6 t7 code=128
* a pad driver on the macro's own supply (its high level follows a ramp) behind 1 kOhm;
* change the code with alterparam trim_drv code=N, then reset
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b7={floor(code/128)-2*floor(code/256)}
e0 n0 0 vdd 0 {b0}
e1 n1 0 vdd 0 {b1}
e2 n2 0 vdd 0 {b2}
e3 n3 0 vdd 0 {b3}
e4 n4 0 vdd 0 {b4}
e5 n5 0 vdd 0 {b5}
e6 n6 0 vdd 0 {b6}
e7 n7 0 vdd 0 {b7}
r0 n0 t0 1k
r1 n1 t1 1k
r2 n2 t2 1k
r3 n3 t3 1k
r4 n4 t4 1k
r5 n5 t5 1k
r6 n6 t6 1k
r7 n7 t7 1k
.ends trim_drv
