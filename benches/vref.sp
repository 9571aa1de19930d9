* vref: Vref at code 128 at -40, 27 and 125 C, and with every trim pin and pd left open
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* floating-pin macro (trim pins and pd open): its own supply, ramped from 0 V in 10 us
vddf vddf 0 pwl(0 0 10u {vdd})
xflt vddf 0 vreff f0 f1 f2 f3 f4 f5 f6 f7 fpd bgr
cloadf vreff 0 10p
.control
set temp=-40
op
echo "vref_v = $&v(vref)"
set temp=125
op
echo "vref_v = $&v(vref)"
set temp=27
op
echo "vref_v = $&v(vref)"
echo "vref27_v = $&v(vref)"
tran 1u 400u uic
meas tran vref_float_v avg v(vreff) from=380u to=400u
echo "vref_float_v = $&vref_float_v"
.endc
.end
