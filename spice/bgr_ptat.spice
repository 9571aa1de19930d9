.subckt bgr_ptat vdd vss vbc ao va vb vref sleep run kp=0.8284 rz=200000
* COMPENSATION
* C_C from ao to vss is the dominant pole; no capacitor spans the non-inverting CS-diode-copy path.
* 12 pF puts the loop's UGF near 40 kHz at tt, below the pair 1 input poles of the 4160 um^2
* inputs, and R_Z adds a zero near 65 kHz that holds the PM above 55 deg at ff_hot.
xcc nz vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xrz ao nz vss sky130_fd_pr__res_high_po w=0.69 l={(rz-526)/470.97}

* SECOND STAGE
* CS: a scaled copy of one load side of bgr_amp (2.5x: 200/8 over R_L/2.5 = 47 kOhm), so at the
* load diode's level it carries 2.5*0.425 uA ~ I_P and leaves no systematic offset
xmcs gp ao ncs vss sky130_fd_pr__nfet_01v8_lvt w=200 l=8 ad=58 as=58 pd=400.58 ps=400.58
xrs ncs vss vss sky130_fd_pr__res_high_po w=0.69 l=98.7

* COPIES
* pfet_01v8_lvt 32/16 over R_S = 115 kOhm (0.12 V at 1.04 uA): the current mismatch is
* sigma(V_T)/(I/gm + I*R_S), about a third of the bare device's.  The cascodes take vbc, so every
* copy sits at I_B*R_C - I_P*R_S, about 0.2 V at 27 C; L = 4 keeps the cascodes' DIBL from moving
* a copy's V_SD with vdd.  The master's diode connection is taken at its cascode's drain.
* The source resistors are 1.41 um wide, twice the narrowest, which halves their mismatch at the
* same R: at 0.69 um they gave about a quarter of the copies' share of the Vref spread.
xmm dm gp sm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsm vdd sm vss sky130_fd_pr__res_high_po w=1.41 l=498.1
xmmc gp vbc dm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* A into va, through R1 to Q1
xma da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsa vdd sa vss sky130_fd_pr__res_high_po w=1.41 l=498.1
xmac va vbc da vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* B into vb (Q2)
xmb db gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsb vdd sb vss sky130_fd_pr__res_high_po w=1.41 l=498.1
xmbc vb vbc db vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* P into vref: K_P = kp, the device kp times as wide and its resistor over kp
xmp dp gp sp vdd sky130_fd_pr__pfet_01v8_lvt w={32*kp} l=16 ad={9.28*kp} as={9.28*kp} pd={64*kp+0.58} ps={64*kp+0.58}
xrsp vdd sp vss sky130_fd_pr__res_high_po w=1.41 l={(115000/kp-277.9)/230.3}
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
xrrep nrr vss vss sky130_fd_pr__res_high_po w=0.69 l=249.4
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

* estimated wire loads (schematic only)
cw_gp gp vss 50f
cw_va va vss 30f
cw_vb vb vss 30f
cw_vref vref vss 50f
.ends bgr_ptat
