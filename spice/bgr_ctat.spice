.subckt bgr_ctat vdd vss vbp vbc vb vcs vcd e3 vref sleep run kc=2.2488 w3=2.8 wt=1 rsc=117000
* V_EB2 is forced across R3 + R4 (I_C at vcd) by a five-transistor OTA; vcs and vcd meet at vc in
* bgr, so a bench can break the loop between them.  The loop gain is about
* gm_ota*Gm2*(R3 + R4)/(s*C_CT), UGF near 27 kHz (stab, tt), below the vc pole (about 1 MOhm with
* 1 pF).  C_CT goes to vss, never across the non-inverting CS-diode-copy path.
* OTA
* tail: four 2/4 units of the bias, 0.2 uA
xmt tc vbp vdd vdd sky130_fd_pr__pfet_01v8 w={8*wt} l=4 ad={2.32*wt} as={2.32*wt} pd={16*wt+0.58} ps={16*wt+0.58}
* LVT input pair, 16/20 a side, n-well at the tail, vb on the diode side.  R_DG = 500 kOhm (50 mV)
* on each source lowers gm to about 1.2 uS, which keeps the UGF below the vc pole with 25 pF.
xmc1 ncd vb sc1 tc sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc2 oc vcs sc2 tc sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdg1 tc sc1 vss sky130_fd_pr__res_high_po w=0.69 l=1060.7
xrdg2 tc sc2 vss sky130_fd_pr__res_high_po w=0.69 l=1060.7
* load: NMOS mirror in weak inversion, 20/8 a side over R_LC = 500 kOhm (50 mV at 0.1 uA); its
* level stays low for the inputs at V_EB ~ 0.45 V at 125 C
xmln ncd ncd nlc1 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlo oc ncd nlc2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrlc1 nlc1 vss vss sky130_fd_pr__res_high_po w=0.69 l=1060.7
xrlc2 nlc2 vss vss sky130_fd_pr__res_high_po w=0.69 l=1060.7
* C_CT: 25 pF of MIM, the dominant pole
xcct oc vss sky130_fd_pr__cap_mim_m3_1 w=112 l=112
* SECOND STAGE
* CS: 6.5x one load side (130/8 over R_LC/6.5 = 77 kOhm), 0.65 uA at the diode's level
xmcs gc oc ncs vss sky130_fd_pr__nfet_01v8 w=130 l=8 ad=37.7 as=37.7 pd=260.58 ps=260.58
xrsc ncs vss vss sky130_fd_pr__res_high_po w=0.69 l=162.4
* COPIES
* pfet_01v8_lvt 32/16 over source resistors, 0.08 V at I_C = 0.64 uA (code 128): with the area
* this cuts the K_C mismatch about five times against bare 10/8 devices.  The drop is smaller than
* the PTAT copies' 0.12 V because I_C*R_S falls with temperature while vbc's I_B*R_C rises, and at
* -40 C the copies still need their V_SD (0.13 V at ss_cold).  The source resistors are 1.41 um
* wide, twice the narrowest, which halves their mismatch at the same R: at 0.69 um they gave about
* half of the copies' share of the Vref spread.
* master diode and its cascode
xmm dm gc sm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsm vdd sm vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)-277.9)/230.3}
xmmc gc vbc dm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* the copy to vcd (I_C) and Q3's copy (K_3 = w3/32, same L) share one source node and one
* resistor sized for both currents, so I_3/I_C is their width ratio at every temperature.
* w3 = 2.8 gives each of Q3's eight units a Q1 unit's current at 27 C
xmd dd gc sd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm3 d3 gc sd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l=16 ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xrsd vdd sd vss sky130_fd_pr__res_high_po w=1.41 l={(rsc-277.9)/230.3}
xmdc vcd vbc dd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3c e3 vbc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the copy to vref: K_C = kc, the device kc times as wide and its resistor R_Sd*(1 + K_3)/kc
xmr dr gc sr vdd sky130_fd_pr__pfet_01v8_lvt w={32*kc} l=16 ad={9.28*kc} as={9.28*kc} pd={64*kc+0.58} ps={64*kc+0.58}
xrsr vdd sr vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc-277.9)/230.3}
xmrc vref vbc dr vdd sky130_fd_pr__pfet_01v8_lvt w=88.8 l=4 ad=25.75 as=25.75 pd=178.18 ps=178.18
* PRE-CHARGE OF OC
* Slewing 25 pF at the OTA's 0.2 uA would take about 80 us.  While vcs is low, mpre adds 0.4 uA
* into oc; mdet releases it once vcs (V_EB2 when running, >= 0.45 V at 125 C) conducts.
xmpre npc vbp vdd vdd sky130_fd_pr__pfet_01v8 w={16*wt} l=4 ad={4.64*wt} as={4.64*wt} pd={32*wt+0.58} ps={32*wt+0.58}
xmsw npc swc oc vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu1 sw1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 sw2 vss sw1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu3 swc vss sw2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdet swc vcs vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* POWER-DOWN
* gc to vdd, oc to vss, swc held low (msw off).  e3 to vss, long L: its leakage is taken from Q3's
* copy (about 28 nA) while running
xmoffg gc run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffo oc sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffsw swc sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffe e3 sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire loads (schematic only)
cw_oc oc vss 30f
cw_gc gc vss 50f
cw_e3 e3 vss 30f
.ends bgr_ctat
