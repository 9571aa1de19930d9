.subckt pd_bgr vdd vss vref pd pdon=1
* SUPPLY: irun while running, ipd in power-down, and a burst of iburst from 100 to 170 us
iload vdd vss dc {pdon*ipd + (1 - pdon)*irun}
iburst vdd vss pulse(0 {iburst} 100u 0.1u 0.1u 70u 1)
rpin pd vss 1meg
* VREF: iref into R2 while running, vpd/R2 in power-down; ge*v(e3) and gg*v(gp) add to it
ir vss vref dc {pdon*vpd/rtwo + (1 - pdon)*iref}
r2 vref vss {rtwo} tc1={tc}
gve vss vref e3 vss {ge}
gvg vss vref gp vss {gg}
* nodes of the off devices, each an ideal current into a resistor
ie vss e3 dc {ie}
re e3 vss {re}
ig vss gp dc {ig}
rg gp vss {rg}
rx nx vss 100k
ix vss nx dc 1u
* the off devices with the bench's names; every NMOS drain but e3's sits on nx
xbias vdd vss nx pd_bias
xptat vdd vss vref nx gp pd_ptat
xctat vdd vss e3 nx pd_ctat
.ends pd_bgr

.subckt pd_bias vdd vss nx
xmoffn nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffcn nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffsu nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffp nx vdd vdd vdd sky130_fd_pr__pfet_01v8
xmoffc nx vdd vdd vdd sky130_fd_pr__pfet_01v8
.ends pd_bias

.subckt pd_ptat vdd vss vref nx gp
xmoffa nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffsu nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffva nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffvb nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffr vref vss vss vss sky130_fd_pr__nfet_01v8
xmoffg gp vdd vdd vdd sky130_fd_pr__pfet_01v8
.ends pd_ptat

.subckt pd_ctat vdd vss e3 nx
xmoffo nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffsw nx vss vss vss sky130_fd_pr__nfet_01v8
xmoffe e3 vss vss vss sky130_fd_pr__nfet_01v8
xmoffg nx vdd vdd vdd sky130_fd_pr__pfet_01v8
.ends pd_ctat
