* startup: Vref and the bias after a 10 us supply ramp from 0 V, code 128
.include spice/bgr.spice
.include benches/trim_drv.inc
* the source's DC value gives the running operating point; the PWL ramps it from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* REFERENCE: THE RUNNING OPERATING POINT AT THIS CORNER, TEMPERATURE AND CODE
* Settling is judged against this point, never against the transient's own end, so a core that
* stays off or settles at a wrong level cannot pass.
op
set vf = "$&v(vref)"
set bf = "$&v(xdut.xbias.nrb)"
echo "vref_dc_v = $vf"

* RAMP FROM 0 V
tran 0.1u 300u uic
let err = abs(v(vref) - $vf)/$vf
let errb = abs(v(xdut.xbias.nrb) - $bf)/$bf
let n = length(err)
let eend = 100*err[n-1]
echo "end_err_pct = $&eend"
let vpeak = vecmax(v(vref))
echo "vref_peak_v = $&vpeak"

* settling: from the end of the ramp until Vref stays within 1 %; a run that ends outside the
* band prints its length after the ramp, a lower bound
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

* bias: its current (the voltage across R_B) within 10 % and its start-up gate below 0.2 V; a
* bias that never gets there prints the run's length after the ramp, as above
let su = v(xdut.xbias.su)
if errb[n-1] > 0.1 or su[n-1] > 0.2
  let tbus = 290
else
  meas tran tb1 when errb=0.1 cross=last
  let tb = tb1
  if vecmax(su) > 0.2
    meas tran tb2 when su=0.2 cross=last
    if tb2 > tb
      let tb = tb2
    end
  end
  let tbus = (tb - 10u)*1e6
  if tbus < 0
    let tbus = 0
  end
end
echo "t_bias_us = $&tbus"
.endc
.end
