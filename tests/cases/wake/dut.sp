* dut: the known waves in place of the macro
vdd vdd 0 {vdd}
xdut vdd 0 vref wk_bgr
