* known_idd: two known supply currents on the bench's two supplies (load.sp), for
* tests/benches/idd.test.  Each is dlow (flow) with a pulse to dhigh (fhigh) every 4 us, so its
* average over whole periods is low + (high - low)*(width + 0.1 us)/4 us; a burst of dburst
* (fburst) ends 20 us before the bench's window.
.param vdd=1.8 dlow=10u dhigh=10u dwidth=0.9u dburst=0 flow=3u fhigh=3u fwidth=0.9u fburst=0
vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 idd_bgr ilow={dlow} ihigh={dhigh} width={dwidth} burst={dburst}
