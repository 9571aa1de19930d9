* dut_nested: the known tails and copies one level deeper, so that none of the bench's probes exists
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 hr_nested
.subckt hr_nested vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 hr_bgr
.ends hr_nested
