.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
* a kit-free stand-in under the kit cell's name and device name: level 1 without body effect, so
* V_DSsat is exactly V_SG - vt
msky130_fd_pr__pfet_01v8_lvt d g s b hr_pmos w={w*1u} l={l*1u}
.model hr_pmos pmos level=1 vto={-vt} kp=100u gamma=0 lambda=0
.ends sky130_fd_pr__pfet_01v8_lvt
