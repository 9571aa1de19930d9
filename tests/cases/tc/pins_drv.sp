* pins_drv: the pin drivers of benches/bracket.sp (benches/trim_drv.inc, code by alterparam)
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0
