* array: dV_EB of the drawn 24:1 pnp array at equal emitter currents, over V_T*ln 24
.include spice/bgr_core.spice
vdd vdd 0 {vdd}
* the amplifier's bias and output are held off so that only the array and R1 carry current
vbp vbp 0 {vdd}
xdut vdd 0 vbp ao va vb e3 vc vref 0 0 0 0 0 0 0 0 bgr_core
rao ao 0 1meg
* 1 uA into each emitter through the core's ports: vb drives Q2 directly, va drives Q1 through R1
ib vdd vb dc 1u
ia vdd va dc 1u
* Q3 and the CTAT resistors get currents near their running ones
ie3 vdd e3 dc 40n
ic vdd vc dc 0.5u
.control
op
let dveb = 1000*(v(vb) - v(xdut.e1))
let ratio = dveb/1000/(1.380649e-23*300.15/1.602176634e-19*ln(24))
echo "dveb_mv = $&dveb"
echo "dveb_ratio = $&ratio"
.endc
.end
