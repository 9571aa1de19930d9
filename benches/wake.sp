* wake: from the running point, pd high for 5 us and for 1 ms with vdd steady, then Vref's return within 1 %
.include spice/bgr.spice
.include benches/trim_drv.inc
.param hold=5u
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 pd bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* pd from the macro's supply behind 1 kOhm: high from 10 us for hold, 100 ns edges
vpd npd 0 pwl(0 0 10u 0 10.1u {vdd} {10.1u + hold} {vdd} {10.2u + hold} 0)
rpd npd pd 1k
.control
* REFERENCE: THE RUNNING OPERATING POINT
op
set vf = "$&v(vref)"
echo "vref_dc_v = $vf"

* Each run starts from the running point (tran without uic) and lasts 200 us after pd has fallen.
* Vref in power-down is read as pd starts to fall, before its edge couples in.  A reference that
* never went down in power-down, or never comes back, prints 200 us; su (the core start-up's gate in
* bgr_ptat) must rise above vdd/2 once pd starts to fall, or its time prints 200 us too; a rise
* within pd's edge prints 0.
foreach hold 5 1000
  alterparam hold={$hold}u
  reset
  let tstop = (210.2 + $hold)*1e-6
  tran 0.1u $&tstop
  let tfall = (10.2 + $hold)*1e-6
  let tedge = tfall - 0.1u
  let err = abs(v(vref) - $vf)/$vf
  let n = length(err)
  let after = time gt tedge
  let errend = 100*err[n-1]
  meas tran vsleep find v(vref) at=$&tedge
  let vsleepm = 1000*vsleep
  if vsleep > 0.5*$vf or err[n-1] > 0.01
    let tw = 200
  else
    meas tran tcross when err=0.01 cross=last
    let tw = (tcross - tfall)*1e6
  end
  let su = v(xdut.xptat.su)*after
  let half = 0.5*v(vdd)[0]
  if vecmax(su) < half
    let tsu = 200
  else
    meas tran tsurise when v(xdut.xptat.su)=$&half rise=1 td=$&tedge
    let tsu = (tsurise - tfall)*1e6
    if tsu < 0
      let tsu = 0
    end
  end
  if $hold < 10
    echo "vref_sleep_mv = $&vsleepm"
    echo "t_wake_us = $&tw"
    echo "wake_end_err_pct = $&errend"
    echo "t_wake_su_us = $&tsu"
  else
    echo "vref_sleep_long_mv = $&vsleepm"
    echo "t_wake_long_us = $&tw"
    echo "wake_long_end_err_pct = $&errend"
    echo "t_wake_long_su_us = $&tsu"
  end
end
.endc
.end
