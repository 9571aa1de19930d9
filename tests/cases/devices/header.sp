* stand-in header: a level 1 PMOS and NMOS under the cell names of the netlist
.param vdd=1.8
.subckt pch d g s b w=1 l=1
m1 d g s b pmos1 w={w*1u} l={l*1u}
.model pmos1 pmos level=1 vto=-0.5 kp=50u
.ends pch
.subckt nch d g s b w=1 l=1
m1 d g s b nmos1 w={w*1u} l={l*1u}
.model nmos1 nmos level=1 vto=0.5 kp=100u
.ends nch
