* plot_startup: Vref and VDD after a 10 us supply ramp from 0 V at code 128, for make plots
.include spice/bgr.spice
.include benches/trim_drv.inc
* the source's DC value gives the running operating point; the PWL ramps it from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
op
echo "vref_dc_v = $&v(vref)"
tran 0.1u 200u uic
set wr_singlescale
set wr_vecnames
wrdata plot_startup.txt v(vref) v(vdd)
let n = length(v(vref))
let vend = v(vref)[n-1]
echo "vref_end_v = $&vend"
.endc
.end
