.subckt bgr_core vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7
* the PTAT loop leaves at ao and returns as the copy currents into va and vb (bgr_ptat);
* the CTAT generator senses vc and feeds vc and e3 (bgr_ctat)
xamp vdd vss vbp va vb e1 e3 ao bgr_amp
xpnp e1 vb e3 vss bgr_pnp
xres vdd vss va e1 vref vc t0 t1 t2 t3 t4 t5 t6 t7 bgr_res
.ends bgr_core
