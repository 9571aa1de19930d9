* bgr_ptat copies: copy ratios with the loop broken at ao, I(va) near 1.04 uA
vdd vdd 0 {vdd}
* vbc near its running level, va, vb and vref held near theirs
vbc vbc 0 {vdd - 0.87}
va va 0 0.6
vb vb 0 0.6
vref vref 0 1.0
vsleep sleep 0 0
vrun run 0 {vdd}
vao ao 0 0.4
xdut vdd 0 vbc ao va vb vref sleep run bgr_ptat
.control
* ao set from a sweep to the level that gives 1.04 uA into va
dc vao 0.2 1.0 0.002
let iva = i(va)
meas dc ao_set find v(ao) when iva=1.04e-6
alter vao dc = $&ao_set
op
let ia = 1e6*i(va)
let aov = v(ao)
let kp_ratio = i(vref)/i(va)/0.8284
let ab_ratio = i(vb)/i(va)
echo "ia_ua = $&ia"
echo "ao_v = $&aov"
echo "kp_ratio = $&kp_ratio"
echo "ab_ratio = $&ab_ratio"
.endc
.end
