* bgr_ctat: the CTAT block's copy current ratios at 27 C, its loop closed through an ideal transresistance
.include spice/bgr_bias.spice
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vbc 0 sleep run bgr_bias
xdut vdd 0 vbp vbc vb vcs vcd e3 vref sleep run bgr_ctat
* vb, vcd, e3 and vref held near their running levels; vcs is made from the I_C copy's current as
* R3 + R4 would make it (1.1 MOhm), so the OTA sets I_C near 0.64 uA while vcd stays held
vvb vb 0 0.7
vvcd vcd 0 0.7
vve3 e3 0 0.6
vvref vref 0 1.0
hvcs vcs 0 vvcd 1.1meg
.control
op
* the schematic's defaults of kc and w3
let kc = 2.2488
let w3 = 2.8
let ic = i(vvcd)
let i3 = i(vve3)
let ir = i(vvref)
* the master's current from its source resistor's drop, with that resistor's value taken from
* rsd's drop and current (rsm = rsd*(1 + w3/32) by construction)
let rd = (v(vdd) - v(xdut.sd))/(ic + i3)
let im = (v(vdd) - v(xdut.sm))/(rd*(1 + w3/32))
let ic_ua = 1e6*ic
let r_over_m = ir/(kc*im)
let d_over_m = ic/im
let q3_over_d = i3/(ic*w3/32)
echo "ic_ua = $&ic_ua"
echo "r_over_m = $&r_over_m"
echo "d_over_m = $&d_over_m"
echo "q3_over_d = $&q3_over_d"
.endc
.end
