* mc: untrimmed Vref at 27 C, code 128, one value a mismatch sample
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
set temp=27
op
echo "vref_v = $&v(vref)"
.endc
.end
