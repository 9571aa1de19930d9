* dut_nested: the known junctions one level deeper, so that the bench's probe of e1 does not exist
xdut vdd 0 vbp ao va vb e3 vc vref 0 0 0 0 0 0 0 0 arr_nested
.subckt arr_nested vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss vbp ao va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 arr_core
.ends arr_nested
