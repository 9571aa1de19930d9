* dips: Vref after 20 us supply dips to 0, 0.4, 0.8 and 1.2 V from the running point, code 128
.include spice/bgr.spice
.include benches/trim_drv.inc
.param vdip=0
* from the running point: vdd falls at 10 us in 1 us, stays at vdip for 20 us and is back at 32 us
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {vdip} 31u {vdip} 32u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
save v(vref) v(vdd)

* REFERENCE: THE RUNNING OPERATING POINT
op
set vf = "$&v(vref)"
echo "vref_dc_v = $vf"

* ONE DIP A LEVEL
* Each run starts from the operating point (no uic) and ends 150 us after the supply's return.  A
* run that ends outside the 1 % band prints 150, a lower bound that fails its row.
foreach level 0 0.4 0.8 1.2
  alterparam vdip = $level
  reset
  tran 0.1u 182u
  let err = abs(v(vref) - $vf)/$vf
  let n = length(err)
  let eend = 100*err[n-1]
  echo "end_err_pct = $&eend"
  let vpeak = vecmax(v(vref))
  echo "vref_peak_v = $&vpeak"
  if err[n-1] > 0.01
    let tr = 150
  else
    if vecmax(err) > 0.01
      meas tran tcross when err=0.01 cross=last
      let tr = (tcross - 32u)*1e6
      if tr < 0
        let tr = 0
      end
    else
      let tr = 0
    end
  end
  echo "t_recover_us = $&tr"
  let tenths = 10*$level
  set tag = "$&tenths"
  echo "t_recover_dip{$tag}_us = $&tr"
end
.endc
.end
