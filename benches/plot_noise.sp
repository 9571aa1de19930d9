* plot_noise: output noise density of Vref from 0.1 Hz to 1 MHz at code 128, for make plots
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd} ac 1
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* the default sparse solver is kept: KLU breaks .noise
noise v(vref) vdd dec 20 0.1 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata plot_noise.txt onoise_spectrum
setplot noise2
let vn = 1e6*onoise_total
echo "vn_total_uvrms = $&vn"
.endc
.end
