* headroom: V_SD of the dual-pair amplifier's two tails (pair 1 at t1, pair 2 at t2) at the
* corner's supply and temperature, code 128, inputs at their operating V_EB; prints the smaller.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
op
let vsd1 = 1000*(v(vdd) - v(xdut.xcore.xamp.t1))
let vsd2 = 1000*(v(vdd) - v(xdut.xcore.xamp.t2))
let m = vsd1
if vsd2 < m
  let m = vsd2
end
echo "tail1_vsd_mv = $&vsd1"
echo "tail2_vsd_mv = $&vsd2"
echo "tail_vsd_mv = $&m"
.endc
.end
