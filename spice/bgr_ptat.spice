.subckt bgr_ptat vdd vss vbc ao va vb vref sleep run kp=0.8284 rz=200000
* COMPENSATION
* C_C from ao to vss is the dominant pole; no capacitor spans the non-inverting CS-diode-copy path.
* 12 pF puts the loop's UGF near 40 kHz at tt, below the pair 1 input poles of the 4160 um^2
* inputs, and R_Z adds a zero near 65 kHz that holds the PM above 55 deg at ff_hot.
* C_C is drawn as nine 25.57 um units, the kit's limit being 30 um a side: with the model's
* 0.15 um edge growth they hold the capacitance of one 77 x 77 um plate
xcc1 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc2 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc3 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc4 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc5 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc6 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc7 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc8 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
xcc9 nz vss sky130_fd_pr__cap_mim_m3_1 w=25.57 l=25.57
* R_Z as drawn, 16 units of rz/16 in series: LVS compares the strings' summed lengths, so every
* string below is written in its drawn units with the original total
xrz1 ao rz_1 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz2 rz_1 rz_2 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz3 rz_2 rz_3 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz4 rz_3 rz_4 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz5 rz_4 rz_5 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz6 rz_5 rz_6 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz7 rz_6 rz_7 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz8 rz_7 rz_8 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz9 rz_8 rz_9 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz10 rz_9 rz_10 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz11 rz_10 rz_11 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz12 rz_11 rz_12 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz13 rz_12 rz_13 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz14 rz_13 rz_14 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz15 rz_14 rz_15 vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}
xrz16 rz_15 nz vss sky130_fd_pr__res_high_po w=0.69 l={(rz/16-526)/470.97}

* SECOND STAGE
* CS: a scaled copy of one load side of bgr_amp (2.5x: 200/8 over R_L/2.5 = 47 kOhm), so at the
* load diode's level it carries 2.5*0.425 uA ~ I_P and leaves no systematic offset
xmcs gp ao ncs vss sky130_fd_pr__nfet_01v8_lvt w=200 l=8 ad=58 as=58 pd=400.58 ps=400.58
* R_S = 47.0 kOhm, as 4 series units
xrs1 ncs rs_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.837
xrs2 rs_1 rs_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.837
xrs3 rs_2 rs_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.837
xrs4 rs_3 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.837

* COPIES
* pfet_01v8_lvt 32/16 over R_S = 115 kOhm (0.12 V at 1.04 uA): the current mismatch is
* sigma(V_T)/(I/gm + I*R_S), about a third of the bare device's.  The cascodes take vbc, so every
* copy sits at I_B*R_C - I_P*R_S, about 0.2 V at 27 C; L = 4 keeps the cascodes' DIBL from moving
* a copy's V_SD with vdd.  The master's diode connection is taken at its cascode's drain.
* The source resistors are 1.41 um wide, twice the narrowest, which halves their mismatch at the
* same R: at 0.69 um they gave about a quarter of the copies' share of the Vref spread.
xmm dm gp sm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 19 units of 6.05 kOhm (115 kOhm), drawn interleaved with rsa, rsb and rsp from one unit
xrsm1 vdd rsm_1 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm2 rsm_1 rsm_2 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm3 rsm_2 rsm_3 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm4 rsm_3 rsm_4 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm5 rsm_4 rsm_5 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm6 rsm_5 rsm_6 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm7 rsm_6 rsm_7 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm8 rsm_7 rsm_8 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm9 rsm_8 rsm_9 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm10 rsm_9 rsm_10 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm11 rsm_10 rsm_11 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm12 rsm_11 rsm_12 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm13 rsm_12 rsm_13 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm14 rsm_13 rsm_14 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm15 rsm_14 rsm_15 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm16 rsm_15 rsm_16 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm17 rsm_16 rsm_17 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm18 rsm_17 rsm_18 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsm19 rsm_18 sm vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xmmc gp vbc dm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* A into va, through R1 to Q1
xma da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsa1 vdd rsa_1 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa4 rsa_3 rsa_4 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa5 rsa_4 rsa_5 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa6 rsa_5 rsa_6 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa7 rsa_6 rsa_7 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa8 rsa_7 rsa_8 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa9 rsa_8 rsa_9 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa10 rsa_9 rsa_10 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa11 rsa_10 rsa_11 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa12 rsa_11 rsa_12 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa13 rsa_12 rsa_13 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa14 rsa_13 rsa_14 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa15 rsa_14 rsa_15 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa16 rsa_15 rsa_16 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa17 rsa_16 rsa_17 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa18 rsa_17 rsa_18 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsa19 rsa_18 sa vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xmac va vbc da vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* B into vb (Q2)
xmb db gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsb1 vdd rsb_1 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb4 rsb_3 rsb_4 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb5 rsb_4 rsb_5 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb6 rsb_5 rsb_6 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb7 rsb_6 rsb_7 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb8 rsb_7 rsb_8 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb9 rsb_8 rsb_9 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb10 rsb_9 rsb_10 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb11 rsb_10 rsb_11 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb12 rsb_11 rsb_12 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb13 rsb_12 rsb_13 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb14 rsb_13 rsb_14 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb15 rsb_14 rsb_15 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb16 rsb_15 rsb_16 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb17 rsb_16 rsb_17 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb18 rsb_17 rsb_18 vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xrsb19 rsb_18 sb vss sky130_fd_pr__res_high_po w=1.41 l=25.072
xmbc vb vbc db vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* P into vref: K_P = kp, the device kp times as wide and its resistor over kp
xmp dp gp sp vdd sky130_fd_pr__pfet_01v8_lvt w={32*kp} l=16 ad={9.28*kp} as={9.28*kp} pd={64*kp+0.58} ps={64*kp+0.58}
* R_P as 23 units (the drawn unit count for kp = 0.8284)
xrsp1 vdd rsp_1 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp2 rsp_1 rsp_2 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp3 rsp_2 rsp_3 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp4 rsp_3 rsp_4 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp5 rsp_4 rsp_5 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp6 rsp_5 rsp_6 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp7 rsp_6 rsp_7 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp8 rsp_7 rsp_8 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp9 rsp_8 rsp_9 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp10 rsp_9 rsp_10 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp11 rsp_10 rsp_11 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp12 rsp_11 rsp_12 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp13 rsp_12 rsp_13 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp14 rsp_13 rsp_14 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp15 rsp_14 rsp_15 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp16 rsp_15 rsp_16 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp17 rsp_16 rsp_17 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp18 rsp_17 rsp_18 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp19 rsp_18 rsp_19 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp20 rsp_19 rsp_20 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp21 rsp_20 rsp_21 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp22 rsp_21 rsp_22 vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xrsp23 rsp_22 sp vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp/23-277.9)/230.3}
xmpc vref vbc dp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* CORE START-UP
* The core has a stable zero-current state at -40 C: with this start-up removed it stays there at
* every corner.  While vb (V_EB2 of a conducting core, >= 0.45 V at 125 C) is low, su stays high,
* mst sinks a current from gp and every copy conducts; mdet releases it once Q2 conducts.  Meanwhile
* mtie holds ao at the level of mrep, a 2/5 replica of the second stage, so C_C is pre-charged:
* slewing it at the amplifier's 0.2 uA made Vref take 74 us at -40 C.
* mpu: weak pull-up (three 0.42/20 in series, about 0.18 uA at tt, 27 C), on except in power-down
xmpu1 su1 sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu3 su vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mdet: wide (8/1) so that V_EB2 at 125 C still sinks far more than the pull-up gives
xmdet su vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mst: 0.42/8, a kick of about 1 uA; pA once off
xmst gp su nrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep nrep nrep nrr vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* R_REP = 118.0 kOhm, as 10 series units
xrrep1 nrr rrep_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep2 rrep_1 rrep_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep3 rrep_2 rrep_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep4 rrep_3 rrep_4 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep5 rrep_4 rrep_5 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep6 rrep_5 rrep_6 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep7 rrep_6 rrep_7 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep8 rrep_7 rrep_8 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep9 rrep_8 rrep_9 vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xrrep10 rrep_9 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.934
xmtie ao su nrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
* gp to vdd, ao to vss, su held low (mst and mtie off).  vb, va and vref go to vss as well, so the
* core wakes from 0 V: a vb left charged would keep mdet on and the pre-charge of ao off, a high va
* would pull ao down against it, and without these pulls the amplifier's falling tails took vb, va
* and e3 to -0.5 V (wake, tt, -40 C).
xmoffg gp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffa ao sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffsu su sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long L: their off-leakage is taken from va, vb (Q2's current) and vref while running, 14 pA at
* ff, 125 C for vref (5 uV across R2)
xmoffva va sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffvb vb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoffr vref sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bgr_ptat
