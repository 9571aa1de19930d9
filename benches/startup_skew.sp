* startup_skew: the start-up run with 3-sigma amplifier offsets towards off (schematic only)
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* Pair 1's and pair 2's output-side inputs are narrowed through bgr_amp's sizing parameters, so
* less current flows into ao: n*V_T*ln(1/0.943) is 1.6 mV on pair 1 at -40 C (3 sigma of its
* k-weighted budget share) and ln(1/0.895) 3 mV on pair 2.  The extracted core has no such
* parameters, so CI judges start-up over mismatch samples instead.
alterparam bgr_amp wsk1=0.943
alterparam bgr_amp wsk2=0.895
reset
op
set vf = "$&v(vref)"
echo "vref_dc_v = $vf"
tran 0.1u 300u uic
let err = abs(v(vref) - $vf)/$vf
let n = length(err)
let eend = 100*err[n-1]
echo "end_err_pct = $&eend"
if err[n-1] > 0.01
  let ts = 290
else
  meas tran tcross when err=0.01 cross=last
  let ts = (tcross - 10u)*1e6
  if ts < 0
    let ts = 0
  end
end
echo "t_settle_us = $&ts"
.endc
.end
