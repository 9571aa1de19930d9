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
* Each R_DG and R_LC is drawn as 24 series units of one bar (1060.7 um of one bar in all), so the
* units' heads are counted as drawn.
xrdg1_1 tc rdg1_1 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_2 rdg1_1 rdg1_2 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_3 rdg1_2 rdg1_3 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_4 rdg1_3 rdg1_4 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_5 rdg1_4 rdg1_5 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_6 rdg1_5 rdg1_6 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_7 rdg1_6 rdg1_7 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_8 rdg1_7 rdg1_8 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_9 rdg1_8 rdg1_9 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_10 rdg1_9 rdg1_10 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_11 rdg1_10 rdg1_11 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_12 rdg1_11 rdg1_12 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_13 rdg1_12 rdg1_13 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_14 rdg1_13 rdg1_14 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_15 rdg1_14 rdg1_15 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_16 rdg1_15 rdg1_16 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_17 rdg1_16 rdg1_17 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_18 rdg1_17 rdg1_18 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_19 rdg1_18 rdg1_19 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_20 rdg1_19 rdg1_20 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_21 rdg1_20 rdg1_21 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_22 rdg1_21 rdg1_22 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_23 rdg1_22 rdg1_23 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg1_24 rdg1_23 sc1 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_1 tc rdg2_1 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_2 rdg2_1 rdg2_2 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_3 rdg2_2 rdg2_3 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_4 rdg2_3 rdg2_4 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_5 rdg2_4 rdg2_5 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_6 rdg2_5 rdg2_6 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_7 rdg2_6 rdg2_7 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_8 rdg2_7 rdg2_8 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_9 rdg2_8 rdg2_9 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_10 rdg2_9 rdg2_10 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_11 rdg2_10 rdg2_11 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_12 rdg2_11 rdg2_12 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_13 rdg2_12 rdg2_13 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_14 rdg2_13 rdg2_14 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_15 rdg2_14 rdg2_15 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_16 rdg2_15 rdg2_16 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_17 rdg2_16 rdg2_17 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_18 rdg2_17 rdg2_18 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_19 rdg2_18 rdg2_19 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_20 rdg2_19 rdg2_20 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_21 rdg2_20 rdg2_21 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_22 rdg2_21 rdg2_22 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_23 rdg2_22 rdg2_23 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrdg2_24 rdg2_23 sc2 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
* load: NMOS mirror in weak inversion, 20/8 a side over R_LC = 500 kOhm (50 mV at 0.1 uA); its
* level stays low for the inputs at V_EB ~ 0.45 V at 125 C
xmln ncd ncd nlc1 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmlo oc ncd nlc2 vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrlc1_1 nlc1 rlc1_1 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_2 rlc1_1 rlc1_2 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_3 rlc1_2 rlc1_3 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_4 rlc1_3 rlc1_4 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_5 rlc1_4 rlc1_5 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_6 rlc1_5 rlc1_6 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_7 rlc1_6 rlc1_7 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_8 rlc1_7 rlc1_8 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_9 rlc1_8 rlc1_9 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_10 rlc1_9 rlc1_10 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_11 rlc1_10 rlc1_11 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_12 rlc1_11 rlc1_12 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_13 rlc1_12 rlc1_13 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_14 rlc1_13 rlc1_14 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_15 rlc1_14 rlc1_15 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_16 rlc1_15 rlc1_16 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_17 rlc1_16 rlc1_17 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_18 rlc1_17 rlc1_18 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_19 rlc1_18 rlc1_19 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_20 rlc1_19 rlc1_20 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_21 rlc1_20 rlc1_21 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_22 rlc1_21 rlc1_22 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_23 rlc1_22 rlc1_23 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc1_24 rlc1_23 vss vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_1 nlc2 rlc2_1 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_2 rlc2_1 rlc2_2 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_3 rlc2_2 rlc2_3 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_4 rlc2_3 rlc2_4 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_5 rlc2_4 rlc2_5 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_6 rlc2_5 rlc2_6 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_7 rlc2_6 rlc2_7 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_8 rlc2_7 rlc2_8 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_9 rlc2_8 rlc2_9 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_10 rlc2_9 rlc2_10 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_11 rlc2_10 rlc2_11 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_12 rlc2_11 rlc2_12 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_13 rlc2_12 rlc2_13 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_14 rlc2_13 rlc2_14 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_15 rlc2_14 rlc2_15 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_16 rlc2_15 rlc2_16 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_17 rlc2_16 rlc2_17 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_18 rlc2_17 rlc2_18 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_19 rlc2_18 rlc2_19 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_20 rlc2_19 rlc2_20 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_21 rlc2_20 rlc2_21 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_22 rlc2_21 rlc2_22 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_23 rlc2_22 rlc2_23 vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
xrlc2_24 rlc2_23 vss vss sky130_fd_pr__res_high_po w=0.69 l={((1060.7*470.97+526)/24-526)/470.97}
* C_CT: 25 pF of MIM, the dominant pole, drawn as sixteen 28 x 28 um units (the kit's units stop
* at 30 um a side), 12544 um^2 in all
xcct1 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct2 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct3 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct4 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct5 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct6 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct7 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct8 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct9 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct10 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct11 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct12 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct13 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct14 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct15 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcct16 oc vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* SECOND STAGE
* CS: 6.5x one load side (130/8 over R_LC/6.5 = 77 kOhm), 0.65 uA at the diode's level
xmcs gc oc ncs vss sky130_fd_pr__nfet_01v8 w=130 l=8 ad=37.7 as=37.7 pd=260.58 ps=260.58
* drawn as four units, 162.4 um of one bar in all
xrsc_1 ncs rsc_1 vss sky130_fd_pr__res_high_po w=0.69 l={((162.4*470.97+526)/4-526)/470.97}
xrsc_2 rsc_1 rsc_2 vss sky130_fd_pr__res_high_po w=0.69 l={((162.4*470.97+526)/4-526)/470.97}
xrsc_3 rsc_2 rsc_3 vss sky130_fd_pr__res_high_po w=0.69 l={((162.4*470.97+526)/4-526)/470.97}
xrsc_4 rsc_3 vss vss sky130_fd_pr__res_high_po w=0.69 l={((162.4*470.97+526)/4-526)/470.97}
* COPIES
* pfet_01v8_lvt 32/16 over source resistors, 0.08 V at I_C = 0.64 uA (code 128): with the area
* this cuts the K_C mismatch about five times against bare 10/8 devices.  The drop is smaller than
* the PTAT copies' 0.12 V because I_C*R_S falls with temperature while vbc's I_B*R_C rises, and at
* -40 C the copies still need their V_SD (0.13 V at ss_cold).  The source resistors are 1.41 um
* wide, twice the narrowest, which halves their mismatch at the same R: at 0.69 um they gave about
* half of the copies' share of the Vref spread.
* master diode and its cascode
xmm dm gc sm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* rsm, rsd and rsr are drawn as 27, 25 and 12 series bars (rsd: 24 units and a short bar, the
* same length in all as 25 equal ones)
xrsm_1 vdd rsm_1 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_2 rsm_1 rsm_2 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_3 rsm_2 rsm_3 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_4 rsm_3 rsm_4 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_5 rsm_4 rsm_5 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_6 rsm_5 rsm_6 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_7 rsm_6 rsm_7 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_8 rsm_7 rsm_8 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_9 rsm_8 rsm_9 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_10 rsm_9 rsm_10 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_11 rsm_10 rsm_11 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_12 rsm_11 rsm_12 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_13 rsm_12 rsm_13 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_14 rsm_13 rsm_14 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_15 rsm_14 rsm_15 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_16 rsm_15 rsm_16 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_17 rsm_16 rsm_17 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_18 rsm_17 rsm_18 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_19 rsm_18 rsm_19 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_20 rsm_19 rsm_20 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_21 rsm_20 rsm_21 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_22 rsm_21 rsm_22 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_23 rsm_22 rsm_23 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_24 rsm_23 rsm_24 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_25 rsm_24 rsm_25 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_26 rsm_25 rsm_26 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xrsm_27 rsm_26 sm vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/27-277.9)/230.3}
xmmc gc vbc dm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* the copy to vcd (I_C) and Q3's copy (K_3, same L) share one source node and one resistor sized
* for both currents, so I_3/I_C is set by the two devices alone.  The narrow 2.8 um device carries
* 1.16 to 1.23 times w3/32 of the copy's current (27 C, three corners, bgr_ctat bench), which the
* choice of w3 includes: it gives each of Q3's eight units a Q1 unit's current at 27 C
xmd dd gc sd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm3 d3 gc sd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l=16 ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xrsd_1 vdd rsd_1 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_2 rsd_1 rsd_2 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_3 rsd_2 rsd_3 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_4 rsd_3 rsd_4 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_5 rsd_4 rsd_5 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_6 rsd_5 rsd_6 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_7 rsd_6 rsd_7 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_8 rsd_7 rsd_8 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_9 rsd_8 rsd_9 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_10 rsd_9 rsd_10 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_11 rsd_10 rsd_11 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_12 rsd_11 rsd_12 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_13 rsd_12 rsd_13 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_14 rsd_13 rsd_14 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_15 rsd_14 rsd_15 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_16 rsd_15 rsd_16 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_17 rsd_16 rsd_17 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_18 rsd_17 rsd_18 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_19 rsd_18 rsd_19 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_20 rsd_19 rsd_20 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_21 rsd_20 rsd_21 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_22 rsd_21 rsd_22 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_23 rsd_22 rsd_23 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_24 rsd_23 rsd_24 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xrsd_25 rsd_24 sd vss sky130_fd_pr__res_high_po w=1.41 l={(rsc/25-277.9)/230.3}
xmdc vcd vbc dd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3c e3 vbc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the copy to vref: K_C = kc, the device kc times as wide and its resistor R_Sd*(1 + K_3)/kc
xmr dr gc sr vdd sky130_fd_pr__pfet_01v8_lvt w={32*kc} l=16 ad={9.28*kc} as={9.28*kc} pd={64*kc+0.58} ps={64*kc+0.58}
xrsr_1 vdd rsr_1 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_2 rsr_1 rsr_2 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_3 rsr_2 rsr_3 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_4 rsr_3 rsr_4 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_5 rsr_4 rsr_5 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_6 rsr_5 rsr_6 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_7 rsr_6 rsr_7 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_8 rsr_7 rsr_8 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_9 rsr_8 rsr_9 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_10 rsr_9 rsr_10 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_11 rsr_10 rsr_11 vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
xrsr_12 rsr_11 sr vss sky130_fd_pr__res_high_po w=1.41 l={(rsc*(1+w3/32)/kc/12-277.9)/230.3}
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
.ends bgr_ctat
