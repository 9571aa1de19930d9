* dut_nested: the known chain one level deeper, as in the schematic's hierarchy, so that none of the
* bench's probes (the extracted core's net names) exists
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 ron_nested
.subckt ron_nested vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 ron_bgr
.ends ron_nested
