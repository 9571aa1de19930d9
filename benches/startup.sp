* startup: VDD ramps from 0 V to the corner's supply in 10 us, every node at 0 V (uic), code 128.
*   t_settle_us: from the end of the ramp until Vref stays within 1 % of its final value, where the
*     final value is the running operating point at the same corner, temperature and code (so a
*     core that stays off, or settles at a wrong level, cannot pass: issue 4, case 1).  A run
*     that ends outside that band prints the run's length after the ramp, a lower bound.
*   t_bias_us: until the bias current (the voltage across R_B) stays within 10 % of final and the
*     bias start-up device is off (its gate below 0.2 V, well under threshold).
*   end_err_pct: |Vref at the end of the run - the operating point| in percent; vref_dc_v: that point.
* The same run follows with 3-sigma amplifier offsets towards off (issue 4, case 2), its figures
* ending in _off: both input pairs' output-side devices are made narrower from the bench
* (alterparam on bgr_amp's sizing parameters wsk1, wsk2; the product has 1): pair 1 by 5.7 %
* (n*V_T*ln(1/0.943), 1.6 mV at -40 C: 3 sigma of the budget's 0.48 mV with pair 2's k-weighted
* share), pair 2 by 10.5 % (3 mV at -40 C: 3 sigma of its 240 um^2 inputs).  Less current into ao is
* the direction that keeps a core without start-up at zero current.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* sx = 0: as built; sx = 1: with the offsets (alterparam holds until the end of the deck)
foreach sx 0 1
  if $sx = 0
    set sfx = ""
  else
    set sfx = "_off"
    alterparam bgr_amp wsk1=0.943
    alterparam bgr_amp wsk2=0.895
    reset
  end
  op
  set vf = "$&v(vref)"
  set bf = "$&v(xdut.xbias.nrb)"
  echo "vref_dc{$sfx}_v = $vf"
  tran 0.1u 300u uic
  let err = abs(v(vref) - $vf)/$vf
  let errb = abs(v(xdut.xbias.nrb) - $bf)/$bf
  let n = length(err)
  let eend = 100*err[n-1]
  echo "end_err{$sfx}_pct = $&eend"
  if err[n-1] > 0.01
    let ts = 290
  else
    meas tran tcross when err=0.01 cross=last
    let ts = (tcross - 10u)*1e6
    if ts < 0
      let ts = 0
    end
  end
  echo "t_settle{$sfx}_us = $&ts"
  meas tran tb1 when errb=0.1 cross=last
  meas tran tb2 when v(xdut.xbias.su)=0.2 cross=last
  let tb = tb1
  if tb2 > tb1
    let tb = tb2
  end
  let tbus = (tb - 10u)*1e6
  * already settled when the ramp ends: the time after it is 0
  if tbus < 0
    let tbus = 0
  end
  echo "t_bias{$sfx}_us = $&tbus"
end
.endc
.end
