* noise_parts: output noise 0.1 to 10 Hz at code 128, with every device's share (scripts/noise_breakdown.tcl)
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd} ac 1
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* the last argument asks for the per-device summary; the default solver is kept (KLU breaks .noise)
noise v(vref) vdd dec 20 0.1 10 1
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
print all > noise_parts.txt
.endc
.end
