* array: dV_EB of the drawn pnp array at equal emitter currents, over that of a kit unit pair at the units' currents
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
* REFERENCE
* One kit unit at a Q2 unit's current (1 uA/4) and one at a Q1 unit's (1 uA/96).  The W0p68 card's
* NF of 1.028 and its lower beta at the Q1 units' 10 nA put the array's dV_EB 4 % above
* V_T*ln 24, so the drawn array is held to the kit's own unit pair instead.
xref2 0 0 nref2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xref1 0 0 nref1 sky130_fd_pr__pnp_05v5_W0p68L0p68
iref2 vdd nref2 dc 250n
iref1 vdd nref1 dc {1u/96}
.control
op
let dveb = 1000*(v(vb) - v(xdut.e1))
let ratio = (v(vb) - v(xdut.e1))/(v(nref2) - v(nref1))
echo "dveb_mv = $&dveb"
echo "dveb_ratio = $&ratio"
.endc
.end
