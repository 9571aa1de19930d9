* ron: every R4 switch's on-resistance over the LSB segment's resistance, from node voltages in the
* running macro (one current I_C flows through the whole R4 chain, so resistances are in the ratio
* of the voltages across them):
*   code 1:   bit 0's series switch and bits 1..7's bypass switches are on; R_LSB = V(bit 0 segment)
*   code 254: bit 0's bypass switch and bits 1..7's series switches are on; R_LSB = V(bit 1 segment)/2
* ron_ratio_max is the largest of the 16 ratios.  leak_err_mv, at code 255 (every bypass off): the
* voltage lost across R4 to leakage, sum over bits of (2^i*V(seg 0) - V(seg i)); the bits are
* binary multiples of one unit resistor, so without leakage each term is zero.
* Nodes of bgr_res: bit i runs top_i -> m_i (segment), m_i -> bot_i (series switch), top_i -> bot_i
* (bypass); top_7 = n4, top_i = b(i+1), bot_i = b(i), bot_0 = vss.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=1
cload vref 0 10p
.control
alterparam trim_drv code=1
reset
op
let lsb = v(xdut.xcore.xres.b1) - v(xdut.xcore.xres.m0)
let r = v(xdut.xcore.xres.m0)/lsb
let rmax = r
let r = (v(xdut.xcore.xres.b2) - v(xdut.xcore.xres.b1))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.b3) - v(xdut.xcore.xres.b2))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.b4) - v(xdut.xcore.xres.b3))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.b5) - v(xdut.xcore.xres.b4))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.b6) - v(xdut.xcore.xres.b5))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.b7) - v(xdut.xcore.xres.b6))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.n4) - v(xdut.xcore.xres.b7))/lsb
if r > rmax
  let rmax = r
end
set rmax1 = "$&rmax"
echo "ron_ratio_code1 = $rmax1"
alterparam trim_drv code=254
reset
op
let lsb = (v(xdut.xcore.xres.b2) - v(xdut.xcore.xres.m1))/2
let rmax = v(xdut.xcore.xres.b1)/lsb
let r = (v(xdut.xcore.xres.m1) - v(xdut.xcore.xres.b1))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m2) - v(xdut.xcore.xres.b2))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m3) - v(xdut.xcore.xres.b3))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m4) - v(xdut.xcore.xres.b4))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m5) - v(xdut.xcore.xres.b5))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m6) - v(xdut.xcore.xres.b6))/lsb
if r > rmax
  let rmax = r
end
let r = (v(xdut.xcore.xres.m7) - v(xdut.xcore.xres.b7))/lsb
if r > rmax
  let rmax = r
end
echo "ron_ratio_code254 = $&rmax"
if $rmax1 > rmax
  let rmax = $rmax1
end
echo "ron_ratio_max = $&rmax"
alterparam trim_drv code=255
reset
op
let s0 = v(xdut.xcore.xres.b1) - v(xdut.xcore.xres.m0)
let lk = 2*s0 - (v(xdut.xcore.xres.b2) - v(xdut.xcore.xres.m1))
let lk = lk + 4*s0 - (v(xdut.xcore.xres.b3) - v(xdut.xcore.xres.m2))
let lk = lk + 8*s0 - (v(xdut.xcore.xres.b4) - v(xdut.xcore.xres.m3))
let lk = lk + 16*s0 - (v(xdut.xcore.xres.b5) - v(xdut.xcore.xres.m4))
let lk = lk + 32*s0 - (v(xdut.xcore.xres.b6) - v(xdut.xcore.xres.m5))
let lk = lk + 64*s0 - (v(xdut.xcore.xres.b7) - v(xdut.xcore.xres.m6))
let lk = lk + 128*s0 - (v(xdut.xcore.xres.n4) - v(xdut.xcore.xres.m7))
let lemv = 1000*lk
echo "leak_err_mv = $&lemv"
.endc
.end
