.subckt idd_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 ilow=10u ihigh=10u width=0.9u burst=0
* ilow, with a pulse to ihigh every 4 us (0.1 us edges), and a burst from 300 to 360 us
iload vdd vss pulse({ilow} {ihigh} 0 0.1u 0.1u {width} 4u)
iburst vdd vss pulse(0 {burst} 300u 0.1u 0.1u 60u 1)
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends idd_bgr
