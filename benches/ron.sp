* ron: R4 switch on-resistance over the LSB segment, and the leakage error at code 255
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=1
cload vref 0 10p
.control
* One current I_C flows through the whole R4 chain, so resistances are in the ratio of the voltages
* across them.  Bit i runs top_i -> m_i (segment), m_i -> bot_i (series switch) and top_i -> bot_i
* (bypass), with top_7 = n4, top_i = b(i+1), bot_i = b(i), bot_0 = vss.
* tops: the upper node of bits 1..7 (the lower one of bit i is b<i>)
set tops = ( b2 b3 b4 b5 b6 b7 n4 )
alterparam trim_drv code=1
reset
op
let lsb = v(xdut.xcore.xres_b1) - v(xdut.xcore.xres_m0)
* bit 0's series switch, then bits 1..7's bypass switches (top -> bottom node)
let rmax = v(xdut.xcore.xres_m0)/lsb
set i = 1
foreach top $tops
  let r = (v(xdut.xcore.xres_$top) - v(xdut.xcore.xres_b{$i}))/lsb
  if r > rmax
    let rmax = r
  end
  let ni = $i + 1
  set i = "$&ni"
end
set rmax1 = "$&rmax"
echo "ron_ratio_code1 = $rmax1"
alterparam trim_drv code=254
reset
op
let lsb = (v(xdut.xcore.xres_b2) - v(xdut.xcore.xres_m1))/2
* bit 0's bypass switch, then bits 1..7's series switches (m<i> -> b<i>)
let rmax = v(xdut.xcore.xres_b1)/lsb
set i = 1
repeat 7
  let r = (v(xdut.xcore.xres_m{$i}) - v(xdut.xcore.xres_b{$i}))/lsb
  if r > rmax
    let rmax = r
  end
  let ni = $i + 1
  set i = "$&ni"
end
echo "ron_ratio_code254 = $&rmax"
if $rmax1 > rmax
  let rmax = $rmax1
end
echo "ron_ratio_max = $&rmax"
alterparam trim_drv code=255
reset
op
* leakage: sum over bits 1..7 of 2^i*V(segment 0) - V(segment i), segment i = top -> m<i>
let s0 = v(xdut.xcore.xres_b1) - v(xdut.xcore.xres_m0)
let lk = 0
set i = 1
foreach top $tops
  let lk = lk + 2^$i*s0 - (v(xdut.xcore.xres_$top) - v(xdut.xcore.xres_m{$i}))
  let ni = $i + 1
  set i = "$&ni"
end
let lemv = 1000*lk
echo "leak_err_mv = $&lemv"
.endc
.end
