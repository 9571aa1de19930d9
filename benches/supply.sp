* supply: Vref at code 128 with the supply swept from 1.71 to 1.98 V, for make supply-sweep
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
dc vdd 1.71 1.98 0.01
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(vref)

* largest change over the range, and the same as a rejection over the 270 mV span
let dv = vecmax(v(vref)) - vecmin(v(vref))
let dvmv = 1e3*dv
let reject = 20*log10(0.27/dv)
echo "dvref_mv = $&dvmv"
echo "supply_reject_db = $&reject"
.endc
.end
