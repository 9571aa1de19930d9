* pd: supply current and Vref in power-down
.include spice/bgr.spice
.include benches/trim_drv.inc
.param pdon=1
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 pd bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* pd driven as the trim pins are: from the macro's supply behind 1 kOhm
epd npd 0 vdd 0 {pdon}
rpd npd pd 1k
.control
* POWER-DOWN: A 10 US RAMP FROM 0 V WITH PD HIGH
tran 0.5u 200u uic
meas tran ipd avg i(vdd) from=180u to=200u
meas tran vpd avg v(vref) from=180u to=200u
let ipdn = -1e9*ipd
let vpdm = 1000*vpd
echo "idd_pd_na = $&ipdn"
echo "vref_pd_mv = $&vpdm"
.endc
.end
