* known_headroom: the amplifier's tails and the output copies with the bench's net and device
* names (copies.sp on the stand-in device of pfet.sp), for tests/benches/headroom.test.  The tails
* sit vsd1 and vsd2 below vdd at code 128 (half of that at code 0); every copy has V_SG = vsg and
* V_DSsat = vsg - vt, and its V_SD - V_DSsat is its mg_<device> at code 0 (0.1 V more at code 128).
.param vdd=1.8 vsd1=0.3 vsd2=0.4 vsg=0.6 vt=0.4
.param mg_ma=0.1 mg_mac=0.1 mg_mb=0.1 mg_mbc=0.1 mg_mp=0.1 mg_mpc=0.1
.param mg_md=0.1 mg_mdc=0.1 mg_mr=0.1 mg_mrc=0.1 mg_m3=0.1 mg_m3c=0.1
vdd vdd 0 {vdd}
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
