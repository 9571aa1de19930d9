* plot_temp: Vref from -40 to 125 C in 1 C steps at one trim code (plotcode), for make plots
.include spice/bgr.spice
.include benches/trim_drv.inc
.param plotcode=128
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code={plotcode}
cload vref 0 10p
* a lone source that carries the code into .control, so the log names the code it ran
vcode ncode 0 {plotcode}
.control
let code = @vcode[dc]
echo "plot_temp code $&code"
dc temp -40 125 1
set wr_singlescale
set wr_vecnames
wrdata plot_temp.txt v(vref)

* end-point and box TC, 27 C being the 68th point
let v27 = v(vref)[67]
let tc = 1e6*(v(vref)[165] - v(vref)[0])/(v27*165)
let box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/(v27*165)
echo "tc_ppm = $&tc"
echo "tc_box_ppm = $&box"
.endc
.end
