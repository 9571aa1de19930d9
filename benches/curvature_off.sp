* curvature_off: the bow at code 128 with pair 2 scaled down to the narrowest device the kit models (schematic only)
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* k falls from 5.5/13 to 0.016 (3.8 % of the design's: a width of 0 has no model)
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
* untrimmed box TC, for the record
let box = 1e6*(vecmax(vv) - vecmin(vv))/($v27*165)
echo "bow_mv = $&bow"
echo "box_ppm = $&box"
.endc
.end
