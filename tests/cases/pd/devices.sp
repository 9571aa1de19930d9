* devices: kit-free stand-ins under the kit cells' names and device names, for tests/benches/pd.test.
* BSIM4 (as the kit's devices, so a multiplier scales every current) with |vth0| = 5 V and no
* junction saturation current: each device's only current is ngspice's gmin across its
* reverse-biased drain junction, gmin times the drain's distance from the bulk, at every temperature.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b pd_nmos w={w*1u} l={l*1u}
.model pd_nmos nmos level=54 version=4.5 vth0=5 jss=0 jsws=0 jswgs=0
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pd_pmos w={w*1u} l={l*1u}
.model pd_pmos pmos level=54 version=4.5 vth0=-5 jss=0 jsws=0 jswgs=0
.ends sky130_fd_pr__pfet_01v8
