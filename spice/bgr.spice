* bgr: the macro's top level: wires the leaves.  Ports: vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
* Decks .include this file; signoff supplies the leaves (bgr_bias, bgr_core, bgr_ptat, bgr_ctat).
* vcs (the CTAT OTA's sense input) and vcd (the I_C copy) meet at vc here.
.subckt bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xbias vdd vss vbp vbn vbc bgr_bias
xcore vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xptat vdd vss vbc ao va vb vref bgr_ptat
xctat vdd vss vbp vbc vb vc vc e3 vref bgr_ctat
.ends bgr
