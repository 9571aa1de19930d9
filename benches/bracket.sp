* bracket: end-point TCs at codes 0 and 255, and how well they bracket zero
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0
cload vref 0 10p
.control
* TC = 1e6*(V(125) - V(-40))/(V(27)*165); V(125) - V(-40) comes from one DC sweep and is carried
* in uV, because a variable keeps six digits
foreach code 0 255
  alterparam trim_drv code=$code
  reset
  dc temp -40 125 165
  let sl = 1e6*(v(vref)[1] - v(vref)[0])
  set slope = "$&sl"
  set temp=27
  op
  set vmid = "$&v(vref)"
  let tc = $slope/($vmid*165)
  echo "tc{$code}_ppm = $&tc"
  set tc{$code} = "$&tc"
end
let a = $tc0
let b = $tc255
let m = abs(a)
if abs(b) < m
  let m = abs(b)
end
if a*b < 0
  let br = m
else
  let br = -m
end
echo "bracket_ppm = $&br"
.endc
.end
