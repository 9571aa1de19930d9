* dut: the known wave in place of the macro
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 dip_bgr
