* bgr_pnp: the N:1:1 substrate pnp array (pnp_05v5_W3p40L3p40: XTI = 5, the kit's best-matched unit).
* Ports: e1 vb e3 vss.  Bases and collectors (the substrate) at vss.
*   Q1: 24 units on e1 (N = 24: dV_EB = V_T ln 24 = 82 mV at 27 C, so the gain G from dV_EB to Vref
*       is about 5.5 and multiplies pair 1's offset less than at N = 8, F10)
*   Q2: 1 unit on vb (the PTAT branch B and the CTAT generator's V_EB)
*   Q3: 1 unit on e3, fed a CTAT current K_3*I_C equal to Q1's unit current at 27 C, so that
*       V_EB1 - V_EB3 is zero there and grows as T*ln(T/Tr) on both sides (the curvature term)
* Each unit is its own instance, so each draws its own mismatch (no m= and no mult=).
* The 28 dummies of the drawn 6x9 array (emitter, base and collector at vss) come with the layout.
.subckt bgr_pnp e1 vb e3 vss
xq2 vss vss vb sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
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
