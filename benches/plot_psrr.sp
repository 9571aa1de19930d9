* plot_psrr: supply rejection from vdd to Vref, 0.1 Hz to 10 MHz at code 128, for make plots
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd} ac 1
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
ac dec 20 0.1 10meg
let psrr = -db(v(vref))
set wr_singlescale
set wr_vecnames
wrdata plot_psrr.txt psrr
let low = psrr[0]
let least = vecmin(psrr)
echo "psrr_low_db = $&low"
echo "psrr_least_db = $&least"
.endc
.end
