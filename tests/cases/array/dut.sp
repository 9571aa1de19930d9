* dut: the known junctions in place of the core
xdut vdd 0 vbp ao va vb e3 vc vref 0 0 0 0 0 0 0 0 arr_core
