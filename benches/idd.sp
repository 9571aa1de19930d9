* idd: settled supply current after a 10 us ramp from 0 V, driven pins and open pins (pd open too)
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* a second macro with every trim pin and pd left open, on its own supply
vddf vddf 0 pwl(0 0 10u {vdd})
xflt vddf 0 vreff f0 f1 f2 f3 f4 f5 f6 f7 fpd bgr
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
