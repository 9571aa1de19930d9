* bgr_ptat: the PTAT loop's second stage, its compensation, its copies and the core's start-up.
* Ports: vdd vss vbc ao va vb vref
* ao -> degenerated NMOS common source -> cascoded LVT PMOS diode (gate gp) -> cascoded copies:
*   A into va, B into vb (I_P each), P into vref (K_P = 1).  Every copy is pfet_01v8_lvt 16/8 at one
*   V_SD set by the shared cascode gate vbc (F2, F9); LVT keeps V_SG near 0.8 V at ss, -40 C, 1.71 V.
* Compensation: C_C from ao to vss is the dominant pole (F4: no capacitor across the CS-diode-copy
* path).  Loop gain ~ gm1*Gm2*R1 / (s*C_C): 9 uS * 12 uS * 74 kOhm / (2 pi 8 pF), UGF ~ 160 kHz by
* hand; stab measures 52 kHz and PM 75 deg at tt.  The copy-gate and va poles are estimated by
* hand at 0.5-1 MHz (F5); the PM at the corners is what shows them.
.subckt bgr_ptat vdd vss vbc ao va vb vref kp=0.9725 rz=200000
* C_C: 8 pF of MIM (63 x 63 um)
xcc nz vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xrz ao nz vss sky130_fd_pr__res_high_po w=0.69 l={(rz-526)/470.97}
* CS: a scaled copy of one load side of bgr_amp (2.5x: 100/8 over R_L/2.5 = 47 kOhm), so at
* ao = the load diode's level it carries 2.5*0.425 uA ~ I_P: no systematic offset.
* Gm2 = gm/(1 + gm*R_S) ~ 12 uS.
xmcs gp ao ncs vss sky130_fd_pr__nfet_01v8_lvt w=200 l=8 ad=58 as=58 pd=400.58 ps=400.58
xrs ncs vss vss sky130_fd_pr__res_high_po w=0.69 l=98.7
* Copies: pfet_01v8_lvt 16/16, each over its own source resistor R_S = 115 kOhm (0.12 V at
* 1.04 uA).  Current mismatch is sigma(V_T)/(I/gm + I*R_S), so the degeneration cuts it about three
* times against the bare device, and the resistors (0.4 %/sqrt(um^2) at this size) match far better.
* The cascodes take vbc, so every copy sits at one V_SD, I_B*R_C - I_P*R_S, about 0.2 V at 27 C.
* master diode (gate gp) with its cascode (64/4 LVT: L = 4 keeps DIBL low, so a cascode whose drain
* moves with vdd does not move its copy's V_SD); the diode connection is taken at the cascode's drain
xmm dm gp sm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsm vdd sm vss sky130_fd_pr__res_high_po w=0.69 l=243
xmmc gp vbc dm vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* copy A -> va (through R1 to Q1)
xma da gp sa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsa vdd sa vss sky130_fd_pr__res_high_po w=0.69 l=243
xmac va vbc da vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* copy B -> vb (Q2)
xmb db gp sb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrsb vdd sb vss sky130_fd_pr__res_high_po w=0.69 l=243
xmbc vb vbc db vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* copy P -> vref (K_P = kp: device width times kp, resistor over kp)
xmp dp gp sp vdd sky130_fd_pr__pfet_01v8_lvt w={32*kp} l=16 ad={9.28*kp} as={9.28*kp} pd={64*kp+0.58} ps={64*kp+0.58}
xrsp vdd sp vss sky130_fd_pr__res_high_po w=0.69 l={(115000/kp-526)/470.97}
xmpc vref vbc dp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* -- core start-up -----------------------------------------------------------------------
* While vb (V_EB2 of a conducting core, >= 0.45 V at 125 C) is low, su stays high and mst sinks a
* current from gp into mrep: every copy conducts and the core leaves its zero-current state even
* with an amplifier offset towards off.  mdet releases it only once Q2 conducts (issue 4, case 2).
* mrep is a 2/5 replica of the second stage (40/8 over 5/2 R_S), so while su is high mpc ties ao
* to about its running level and C_C is pre-charged (F11): without it, ao slewed C_C at the
* amplifier's 0.2 uA and Vref took 74 us at -40 C (doc/failures.md).
* mpu: weak always-on pull-up (three 0.42/20 in series, tens of nA)
xmpu1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu3 su vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mdet: wide (8/1) so that V_EB2 at 125 C still sinks far more than the pull-up gives
xmdet su vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mst: the start-up switch (0.42/8: a kick of about 1 uA; pA once off)
xmst gp su nrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrep nrep nrep nrr vss sky130_fd_pr__nfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrrep nrr vss vss sky130_fd_pr__res_high_po w=0.69 l=249.4
* mpc: ties ao to the replica's level while su is high (0.42/1)
xmpc ao su nrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* estimated wire loads (schematic only)
cw_gp gp vss 50f
cw_va va vss 30f
cw_vb vb vss 30f
cw_vref vref vss 50f
.ends bgr_ptat
