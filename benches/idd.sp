* idd: supply current, settled, from a transient that starts at 0 V (10 us supply ramp, uic):
* the mean over the last 20 us of 400 us, code 128; and the same for a macro with every trim
* pin left open (F8), on its own supply.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
vddf vddf 0 pwl(0 0 10u {vdd})
xflt vddf 0 vreff f0 f1 f2 f3 f4 f5 f6 f7 bgr
cloadf vreff 0 10p
.control
tran 0.2u 400u uic
meas tran iavg avg i(vdd) from=380u to=400u
meas tran iavgf avg i(vddf) from=380u to=400u
let idd = -1e6*iavg
let iddf = -1e6*iavgf
echo "idd_ua = $&idd"
echo "idd_float_ua = $&iddf"
.endc
.end
