.subckt bgr_amp vdd vss vbp va vb e1 e3 ao wsk1=1 wsk2=1 itail2=5.5 wt=1
* At balance gm1*(vb - va) + gm2*(e1 - e3) = 0, so I_P*R1 = dV_EB + k*(V_EB1 - V_EB3), the convex
* T*lnT term that cancels V_EB's bow, with k = gm2/gm1 = I_T2/I_T1 = 5.5/13.  Both pairs run at one
* current density (same L, widths in the ratio of the tails), so k holds at any inversion level.
* The W0p68 pnp's NF(T) adds a bow of its own, which 5.5 tail units cancel best.
* vb and e1 drive the diode side: a rise of vb raises ao, which raises the copies' current.
* wsk1 and wsk2 narrow the output-side input of each pair (1 in the product): a schematic bench
* uses them for an input offset of about n*V_T*ln(wsk) with no source inside the amplifier.
* itail2 is pair 2's size in tail units (half a unit is a width, not a device).
* tails: 13 and itail2 copies of bgr_bias's 4/8 unit, 50 nA each
xmt1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={26*wt} l=4 ad={7.54*wt} as={7.54*wt} pd={52*wt+0.58} ps={52*wt+0.58}
xmt2 t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={2*itail2*wt} l=4 ad={0.58*itail2*wt} as={0.58*itail2*wt} pd={4*itail2*wt+0.58} ps={4*itail2*wt+0.58}
* pair 1: LVT, each pair's n-well at its own tail, because a standard pfet sits too high at ss,
* -40 C.  208/20 a side (4160 um^2) keeps its offset, multiplied by about 5 into Vref, near 0.15 %
* of Vref sigma; it runs in weak inversion at 25 nA per 8 um.
xm1 nd vb t1 t1 sky130_fd_pr__pfet_01v8_lvt w=208 l=20 ad=60.32 as=60.32 pd=416.58 ps=416.58
xm2 ao va t1 t1 sky130_fd_pr__pfet_01v8_lvt w={208*wsk1} l=20 ad=60.32 as=60.32 pd=416.58 ps=416.58
* pair 2: itail2 units of 16/20 a side, pair 1's density
xm3 nd e1 t2 t2 sky130_fd_pr__pfet_01v8_lvt w={16*itail2} l=20 ad={4.64*itail2} as={4.64*itail2} pd={32*itail2+0.58} ps={32*itail2+0.58}
xm4 ao e3 t2 t2 sky130_fd_pr__pfet_01v8_lvt w={16*itail2*wsk2} l=20 ad={4.64*itail2} as={4.64*itail2} pd={32*itail2+0.58} ps={32*itail2+0.58}
* load: LVT NMOS mirror in weak inversion, 80/8 a side.  Its level (about 0.25 V at 125 C, ff)
* leaves the input pairs' drains room when the inputs fall to V_EB ~ 0.37 V at 125 C: a standard
* nfet sat 0.1 V higher and starved pair 1, and the loop gain fell to 26 dB at ff_hot.
xmn_d nd nd nsd vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn_o ao nd nso vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* R_L = 118 kOhm, 50 mV at 0.425 uA: gm*R_L = 1.4 divides the load's offset by 2.4
* (two segments a side, as drawn: dummy, d, o, o, d, dummy)
xrl_d1 nsd rdm vss sky130_fd_pr__res_high_po w=0.69 l=124.7
xrl_d2 rdm vss vss sky130_fd_pr__res_high_po w=0.69 l=124.7
xrl_o1 nso rom vss sky130_fd_pr__res_high_po w=0.69 l=124.7
xrl_o2 rom vss vss sky130_fd_pr__res_high_po w=0.69 l=124.7
.ends bgr_amp
