* dut_nested: the known waves one level deeper, so that the bench's bias probes do not exist
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 su_nested
.subckt su_nested vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 su_bgr
.ends su_nested
