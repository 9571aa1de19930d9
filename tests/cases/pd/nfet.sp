.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
* a kit-free stand-in under the kit cell's name and device name.  BSIM4 (as the kit's devices, so a
* multiplier scales every current) with vth0 = 5 V and no junction saturation current: its only
* current is ngspice's gmin across its reverse-biased drain junction, gmin times the drain's
* distance from the bulk, at every temperature
msky130_fd_pr__nfet_01v8 d g s b pd_nmos w={w*1u} l={l*1u}
.model pd_nmos nmos level=54 version=4.5 vth0=5 jss=0 jsws=0 jswgs=0
.ends sky130_fd_pr__nfet_01v8
