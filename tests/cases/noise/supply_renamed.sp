* supply_renamed: the known noise source on a supply that is not named vdd, so that the bench's
* input source does not exist
.param vdd=1.8 rn=1g cn=1p
vsup vsup 0 {vdd} ac 1
xdut vsup 0 vref t0 t1 t2 t3 t4 t5 t6 t7 nz_bgr
