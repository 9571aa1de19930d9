.subckt bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 pd
xbias vdd vss vbp vbn vbc pd sleep run bgr_bias
xcore vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xptat vdd vss vbc ao va vb vref sleep run bgr_ptat
* the CTAT OTA's sense input (vcs) and the I_C copy (vcd) meet at vc here, so a bench can break
* the loop between them
xctat vdd vss vbp vbc vb vc vc e3 vref sleep run bgr_ctat
.ends bgr
