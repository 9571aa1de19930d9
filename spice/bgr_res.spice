* bgr_res: R1, R2, R3 and the 8-bit switched R4 of the core, with the trim buffers.
* Ports: vdd vss va e1 vref vc t0 t1 t2 t3 t4 t5 t6 t7
*   R1 va -> e1     82 kOhm: I_P = dV_EB/R1 = 83 mV/82 kOhm, about 1.0 uA at 27 C
*   R2 vref -> vss  454 kOhm: G = R2/R1 = 5.5 sets the PTAT share of Vref (0.46 V)
*   R3 vc -> n4     918 kOhm, and R4 n4 -> vss = code*R_LSB + 8 Ron: I_C = V_EB2/(R3 + R4), 0.65 uA at
*                   code 128; c0 = (R3 + 8 Ron)/R_LSB is about 918 (the trim procedure's c0)
* All of res_high_po, w = 0.69: the ratios R2/R1 and R2/(R3 + R4) carry Vref, so the poly TC cancels.
* R4: one unit of 8 kOhm (w 0.69, l 15.87), R_LSB = 1 kOhm.  Bit i is 2^i LSBs made from the one unit:
* bits 0..3 are 8, 4, 2, 1 units in parallel, bits 4..7 are 2, 4, 8, 16 units in series, so every
* bit carries the same head resistance share and TC, and the weights are binary at every temperature.
* (The 45 R4 unit lines were typed out once by a short loop; the file is kept by hand.)
* The bits stack from n4 (bit 7) down to vss (bit 0); all switches sit below 0.2 V with >= 1.5 V of drive.
.subckt bgr_res vdd vss va e1 vref vc t0 t1 t2 t3 t4 t5 t6 t7
xr1 va e1 vss sky130_fd_pr__res_high_po w=0.69 l=173
xr2 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=861
xr3 vc n4 vss sky130_fd_pr__res_high_po w=0.69 l=1947
* bit 7: 128 kOhm
xbit7 vdd vss t7 n4 m7 b7 bgr_trimbit
xr4_7_0 n4 s7_1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_1 s7_1 s7_2 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_2 s7_2 s7_3 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_3 s7_3 s7_4 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_4 s7_4 s7_5 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_5 s7_5 s7_6 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_6 s7_6 s7_7 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_7 s7_7 s7_8 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_8 s7_8 s7_9 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_9 s7_9 s7_10 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_10 s7_10 s7_11 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_11 s7_11 s7_12 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_12 s7_12 s7_13 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_13 s7_13 s7_14 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_14 s7_14 s7_15 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_7_15 s7_15 m7 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 6: 64 kOhm
xbit6 vdd vss t6 b7 m6 b6 bgr_trimbit
xr4_6_0 b7 s6_1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_1 s6_1 s6_2 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_2 s6_2 s6_3 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_3 s6_3 s6_4 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_4 s6_4 s6_5 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_5 s6_5 s6_6 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_6 s6_6 s6_7 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_6_7 s6_7 m6 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 5: 32 kOhm
xbit5 vdd vss t5 b6 m5 b5 bgr_trimbit
xr4_5_0 b6 s5_1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_5_1 s5_1 s5_2 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_5_2 s5_2 s5_3 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_5_3 s5_3 m5 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 4: 16 kOhm
xbit4 vdd vss t4 b5 m4 b4 bgr_trimbit
xr4_4_0 b5 s4_1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_4_1 s4_1 m4 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 3: 8 kOhm
xbit3 vdd vss t3 b4 m3 b3 bgr_trimbit
xr4_3_0 b4 m3 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 2: 4 kOhm
xbit2 vdd vss t2 b3 m2 b2 bgr_trimbit
xr4_2_0 b3 m2 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_2_1 b3 m2 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 1: 2 kOhm
xbit1 vdd vss t1 b2 m1 b1 bgr_trimbit
xr4_1_0 b2 m1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_1_1 b2 m1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_1_2 b2 m1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_1_3 b2 m1 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* bit 0: 1 kOhm
xbit0 vdd vss t0 b1 m0 vss bgr_trimbit
xr4_0_0 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_1 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_2 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_3 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_4 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_5 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_6 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
xr4_0_7 b1 m0 vss sky130_fd_pr__res_high_po w=0.69 l=15.87
* estimated wire loads (schematic only)
cw_va va vss 50f
cw_e1 e1 vss 50f
cw_vc vc vss 50f
.ends bgr_res
