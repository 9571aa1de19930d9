* noise: output noise of Vref from 0.1 to 10 Hz, code 128, 10 pF on Vref
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd} ac 1
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* the default sparse solver is kept: KLU breaks .noise
noise v(vref) vdd dec 50 0.1 10
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
