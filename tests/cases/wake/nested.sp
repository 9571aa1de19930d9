* nested: the same waves one level deeper, so that the bench's su probe does not exist
vdd vdd 0 {vdd}
xdut vdd 0 vref wk_nested
.subckt wk_nested vdd vss vref
xcore vdd vss vref wk_bgr
.ends wk_nested
