.subckt bgr_res vdd vss va e1 vref vc t0 t1 t2 t3 t4 t5 t6 t7
* Typed out by spice/bgr_res.tcl; change the script, not this file.
* One unit for every resistor: res_high_po 1.41/33.53, 8.000 kOhm with its heads, so R2/R1 and
* R2/(R3 + R4) are ratios of unit counts and the poly TC and head resistance cancel.
* R1 = 10 units (80 kOhm): I_P = dV_EB/R1, about 1 uA at 27 C
* R2 = 50 units (400 kOhm): R2/R1 = 5 sets the PTAT share of Vref
* R3 = 111 units (888 kOhm): centres code 128 on zero end-point TC at tt
* R4 = code*R_LSB + one switch Ron a bit, R_LSB = 1 kOhm = 8 units in parallel; bits 0..3 are
* 8, 4, 2, 1 units in parallel, bits 4..7 are 2, 4, 8, 16 in series, so the weights are binary
* at every temperature.  The bits stack from n4 (bit 7) down to vss (bit 0): every switch node
* sits below 0.2 V with at least 1.5 V of gate drive.
* R1: 10 units
xr1_0 va r1s_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_1 r1s_1 r1s_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_2 r1s_2 r1s_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_3 r1s_3 r1s_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_4 r1s_4 r1s_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_5 r1s_5 r1s_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_6 r1s_6 r1s_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_7 r1s_7 r1s_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_8 r1s_8 r1s_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr1_9 r1s_9 e1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* R2: 50 units
xr2_0 vref r2s_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_1 r2s_1 r2s_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_2 r2s_2 r2s_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_3 r2s_3 r2s_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_4 r2s_4 r2s_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_5 r2s_5 r2s_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_6 r2s_6 r2s_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_7 r2s_7 r2s_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_8 r2s_8 r2s_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_9 r2s_9 r2s_10 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_10 r2s_10 r2s_11 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_11 r2s_11 r2s_12 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_12 r2s_12 r2s_13 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_13 r2s_13 r2s_14 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_14 r2s_14 r2s_15 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_15 r2s_15 r2s_16 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_16 r2s_16 r2s_17 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_17 r2s_17 r2s_18 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_18 r2s_18 r2s_19 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_19 r2s_19 r2s_20 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_20 r2s_20 r2s_21 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_21 r2s_21 r2s_22 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_22 r2s_22 r2s_23 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_23 r2s_23 r2s_24 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_24 r2s_24 r2s_25 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_25 r2s_25 r2s_26 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_26 r2s_26 r2s_27 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_27 r2s_27 r2s_28 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_28 r2s_28 r2s_29 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_29 r2s_29 r2s_30 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_30 r2s_30 r2s_31 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_31 r2s_31 r2s_32 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_32 r2s_32 r2s_33 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_33 r2s_33 r2s_34 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_34 r2s_34 r2s_35 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_35 r2s_35 r2s_36 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_36 r2s_36 r2s_37 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_37 r2s_37 r2s_38 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_38 r2s_38 r2s_39 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_39 r2s_39 r2s_40 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_40 r2s_40 r2s_41 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_41 r2s_41 r2s_42 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_42 r2s_42 r2s_43 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_43 r2s_43 r2s_44 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_44 r2s_44 r2s_45 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_45 r2s_45 r2s_46 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_46 r2s_46 r2s_47 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_47 r2s_47 r2s_48 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_48 r2s_48 r2s_49 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr2_49 r2s_49 vss vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* R3: 111 units
xr3_0 vc r3s_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_1 r3s_1 r3s_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_2 r3s_2 r3s_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_3 r3s_3 r3s_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_4 r3s_4 r3s_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_5 r3s_5 r3s_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_6 r3s_6 r3s_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_7 r3s_7 r3s_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_8 r3s_8 r3s_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_9 r3s_9 r3s_10 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_10 r3s_10 r3s_11 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_11 r3s_11 r3s_12 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_12 r3s_12 r3s_13 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_13 r3s_13 r3s_14 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_14 r3s_14 r3s_15 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_15 r3s_15 r3s_16 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_16 r3s_16 r3s_17 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_17 r3s_17 r3s_18 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_18 r3s_18 r3s_19 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_19 r3s_19 r3s_20 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_20 r3s_20 r3s_21 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_21 r3s_21 r3s_22 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_22 r3s_22 r3s_23 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_23 r3s_23 r3s_24 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_24 r3s_24 r3s_25 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_25 r3s_25 r3s_26 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_26 r3s_26 r3s_27 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_27 r3s_27 r3s_28 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_28 r3s_28 r3s_29 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_29 r3s_29 r3s_30 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_30 r3s_30 r3s_31 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_31 r3s_31 r3s_32 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_32 r3s_32 r3s_33 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_33 r3s_33 r3s_34 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_34 r3s_34 r3s_35 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_35 r3s_35 r3s_36 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_36 r3s_36 r3s_37 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_37 r3s_37 r3s_38 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_38 r3s_38 r3s_39 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_39 r3s_39 r3s_40 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_40 r3s_40 r3s_41 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_41 r3s_41 r3s_42 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_42 r3s_42 r3s_43 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_43 r3s_43 r3s_44 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_44 r3s_44 r3s_45 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_45 r3s_45 r3s_46 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_46 r3s_46 r3s_47 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_47 r3s_47 r3s_48 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_48 r3s_48 r3s_49 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_49 r3s_49 r3s_50 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_50 r3s_50 r3s_51 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_51 r3s_51 r3s_52 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_52 r3s_52 r3s_53 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_53 r3s_53 r3s_54 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_54 r3s_54 r3s_55 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_55 r3s_55 r3s_56 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_56 r3s_56 r3s_57 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_57 r3s_57 r3s_58 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_58 r3s_58 r3s_59 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_59 r3s_59 r3s_60 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_60 r3s_60 r3s_61 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_61 r3s_61 r3s_62 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_62 r3s_62 r3s_63 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_63 r3s_63 r3s_64 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_64 r3s_64 r3s_65 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_65 r3s_65 r3s_66 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_66 r3s_66 r3s_67 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_67 r3s_67 r3s_68 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_68 r3s_68 r3s_69 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_69 r3s_69 r3s_70 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_70 r3s_70 r3s_71 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_71 r3s_71 r3s_72 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_72 r3s_72 r3s_73 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_73 r3s_73 r3s_74 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_74 r3s_74 r3s_75 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_75 r3s_75 r3s_76 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_76 r3s_76 r3s_77 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_77 r3s_77 r3s_78 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_78 r3s_78 r3s_79 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_79 r3s_79 r3s_80 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_80 r3s_80 r3s_81 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_81 r3s_81 r3s_82 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_82 r3s_82 r3s_83 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_83 r3s_83 r3s_84 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_84 r3s_84 r3s_85 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_85 r3s_85 r3s_86 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_86 r3s_86 r3s_87 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_87 r3s_87 r3s_88 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_88 r3s_88 r3s_89 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_89 r3s_89 r3s_90 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_90 r3s_90 r3s_91 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_91 r3s_91 r3s_92 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_92 r3s_92 r3s_93 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_93 r3s_93 r3s_94 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_94 r3s_94 r3s_95 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_95 r3s_95 r3s_96 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_96 r3s_96 r3s_97 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_97 r3s_97 r3s_98 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_98 r3s_98 r3s_99 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_99 r3s_99 r3s_100 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_100 r3s_100 r3s_101 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_101 r3s_101 r3s_102 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_102 r3s_102 r3s_103 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_103 r3s_103 r3s_104 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_104 r3s_104 r3s_105 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_105 r3s_105 r3s_106 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_106 r3s_106 r3s_107 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_107 r3s_107 r3s_108 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_108 r3s_108 r3s_109 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_109 r3s_109 r3s_110 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr3_110 r3s_110 n4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 7: 128 kOhm
xbit7 vdd vss t7 n4 m7 b7 bgr_trimbit
xr4_7_0 n4 s7_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_1 s7_1 s7_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_2 s7_2 s7_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_3 s7_3 s7_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_4 s7_4 s7_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_5 s7_5 s7_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_6 s7_6 s7_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_7 s7_7 s7_8 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_8 s7_8 s7_9 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_9 s7_9 s7_10 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_10 s7_10 s7_11 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_11 s7_11 s7_12 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_12 s7_12 s7_13 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_13 s7_13 s7_14 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_14 s7_14 s7_15 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_7_15 s7_15 m7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 6: 64 kOhm
xbit6 vdd vss t6 b7 m6 b6 bgr_trimbit
xr4_6_0 b7 s6_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_1 s6_1 s6_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_2 s6_2 s6_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_3 s6_3 s6_4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_4 s6_4 s6_5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_5 s6_5 s6_6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_6 s6_6 s6_7 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_6_7 s6_7 m6 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 5: 32 kOhm
xbit5 vdd vss t5 b6 m5 b5 bgr_trimbit
xr4_5_0 b6 s5_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_5_1 s5_1 s5_2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_5_2 s5_2 s5_3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_5_3 s5_3 m5 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 4: 16 kOhm
xbit4 vdd vss t4 b5 m4 b4 bgr_trimbit
xr4_4_0 b5 s4_1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_4_1 s4_1 m4 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 3: 8 kOhm
xbit3 vdd vss t3 b4 m3 b3 bgr_trimbit
xr4_3_0 b4 m3 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 2: 4 kOhm
xbit2 vdd vss t2 b3 m2 b2 bgr_trimbit
xr4_2_0 b3 m2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_2_1 b3 m2 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 1: 2 kOhm
xbit1 vdd vss t1 b2 m1 b1 bgr_trimbit
xr4_1_0 b2 m1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_1_1 b2 m1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_1_2 b2 m1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_1_3 b2 m1 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
* bit 0: 1 kOhm
xbit0 vdd vss t0 b1 m0 vss bgr_trimbit
xr4_0_0 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_1 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_2 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_3 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_4 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_5 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_6 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
xr4_0_7 b1 m0 vss sky130_fd_pr__res_high_po w=1.41 l=33.53
.ends bgr_res
