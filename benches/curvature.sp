* curvature: the T*lnT correction acting, at code 128.  Vref from -40 to 125 C in 5 C steps, as
* built (k = 3/13) and with pair 2's tail scaled down from the bench (alterparam bgr_amp itail2 =
* 0.21: the kit's narrowest device, k = 0.016, 7 % of the design's; a width of 0 has no model).
*   bow_mv:  peak-to-peak deviation of Vref(T) from the straight line through its end points
*   box_ppm: 1e6*(max V - min V)/(V(27)*165), untrimmed
* Printed figures only; no row of the specification is judged on them.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
set temp=27
op
set v27 = "$&v(vref)"
dc temp -40 125 5
let n = length(v(vref))
let vv = v(vref)
let idx = vector(n)
let chord = vv[0] + (vv[n-1] - vv[0])*idx/(n-1)
let dev = vv - chord
let bow = 1000*(vecmax(dev) - vecmin(dev))
let box = 1e6*(vecmax(vv) - vecmin(vv))/($v27*165)
echo "bow_mv = $&bow"
echo "box_ppm = $&box"
alterparam bgr_amp itail2=0.21
reset
set temp=27
op
set v27 = "$&v(vref)"
dc temp -40 125 5
let n = length(v(vref))
let vv = v(vref)
let idx = vector(n)
let chord = vv[0] + (vv[n-1] - vv[0])*idx/(n-1)
let dev = vv - chord
let bow = 1000*(vecmax(dev) - vecmin(dev))
let box = 1e6*(vecmax(vv) - vecmin(vv))/($v27*165)
echo "bow_nocorr_mv = $&bow"
echo "box_nocorr_ppm = $&box"
.endc
.end
