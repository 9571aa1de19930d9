.subckt bgr_pnp e1 vb e3 vss
* pnp_05v5_W0p68L0p68 throughout: at the core's base currents its flicker current (AF = 1.61) is
* about two orders below the W3p40 unit's (AF = 1.30), and Q2's and Q3's units at one density
* divide their input-referred flicker power by their count.  Each unit is its own instance, so
* each draws its own mismatch (no m= or mult=); the 46 dummies of the drawn 14 x 11 array have
* every terminal at vss and leave LVS as shorted devices.
* Q2: the PTAT branch B and the CTAT generator's V_EB, 4 units (its I_S mismatch is the array's
* largest share of the Vref spread)
xq2_01 vss vss vb sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_02 vss vss vb sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_03 vss vss vb sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_04 vss vss vb sky130_fd_pr__pnp_05v5_W0p68L0p68
* Q3: 8 units fed K_3*I_C, each at one Q1 unit's current at 27 C, so V_EB1 - V_EB3 is zero there
* and grows as T*ln(T/Tr) on both sides (the curvature term).  Eight rather than four, because the
* ramp drags e3 below vss through pair 2's gates and only I_3 pulls it back: with four units
* (about 40 nA at 27 C) start-up took 91 us at ss_cold, 125 C, with eight 65 us (schematic).
xq3_01 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_02 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_03 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_04 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_05 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_06 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_07 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq3_08 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68
* Q1: 96 units, 24 to each Q2 unit: dV_EB = NF*V_T*ln 24, about 84 mV at 27 C
xq1_01 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_02 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_03 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_04 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_05 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_06 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_07 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_08 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_09 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_10 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_11 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_12 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_13 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_14 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_15 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_16 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_17 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_18 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_19 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_20 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_21 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_22 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_23 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_24 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_25 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_26 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_27 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_28 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_29 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_30 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_31 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_32 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_33 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_34 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_35 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_36 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_37 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_38 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_39 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_40 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_41 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_42 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_43 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_44 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_45 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_46 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_47 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_48 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_49 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_50 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_51 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_52 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_53 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_54 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_55 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_56 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_57 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_58 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_59 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_60 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_61 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_62 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_63 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_64 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_65 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_66 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_67 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_68 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_69 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_70 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_71 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_72 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_73 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_74 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_75 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_76 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_77 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_78 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_79 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_80 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_81 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_82 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_83 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_84 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_85 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_86 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_87 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_88 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_89 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_90 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_91 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_92 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_93 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_94 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_95 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq1_96 vss vss e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends bgr_pnp
