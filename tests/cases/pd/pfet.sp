.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
* the PMOS twin of nfet.sp: vth0 = -5 V, gmin across the drain junction only
msky130_fd_pr__pfet_01v8 d g s b pd_pmos w={w*1u} l={l*1u}
.model pd_pmos pmos level=54 version=4.5 vth0=-5 jss=0 jsws=0 jswgs=0
.ends sky130_fd_pr__pfet_01v8
