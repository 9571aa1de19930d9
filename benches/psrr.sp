* psrr: DC supply rejection of Vref at codes 0, 128 and 255
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=0
cload vref 0 10p
.control
* both supply points (+-10 mV) in one DC sweep, so no capacitor or pole takes part
op
set vnom = "$&v(vdd)"
let lo = $vnom - 0.01
let hi = $vnom + 0.01
set vlo = "$&lo"
set vhi = "$&hi"
foreach code 0 128 255
  alterparam trim_drv code=$code
  reset
  dc vdd $vlo $vhi 0.02
  let ps = 20*log10(0.02/abs(v(vref)[1] - v(vref)[0]))
  echo "psrr_db = $&ps"
  echo "psrr_code{$code}_db = $&ps"
end
.endc
.end
