.subckt bgr_pnp e1 vb e3 vss
* pnp_05v5_W3p40L3p40 throughout: XTI = 5 and the kit's best-matched unit.  Each unit is its own
* instance so that each draws its own mismatch (no m= or mult=); the 28 dummies of the drawn 6 x 9
* array have every terminal at vss and leave LVS as shorted devices.
* Q2: the PTAT branch B and the CTAT generator's V_EB
xq2 vss vss vb sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q3: fed K_3*I_C, equal to one Q1 unit current at 27 C, so V_EB1 - V_EB3 is zero there and
* grows as T*ln(T/Tr) on both sides (the curvature term)
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q1: 24 units, dV_EB = V_T*ln 24 = 82 mV at 27 C; the gain from dV_EB to Vref is about 5, which
* multiplies pair 1's offset less than at N = 8
xq1_01 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_02 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_03 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_04 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_05 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_06 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_07 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_08 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_09 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_10 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_11 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_12 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_13 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_14 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_15 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_16 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_17 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_18 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_19 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_20 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_21 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_22 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_23 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_24 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bgr_pnp
