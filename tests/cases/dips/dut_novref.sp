* dut_novref: the known wave on another node, so that the bench's vref does not exist
xdut vdd 0 vout t0 t1 t2 t3 t4 t5 t6 t7 dip_bgr
