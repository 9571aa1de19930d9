* pd: supply current and Vref in power-down, and the shift of Vref that the off devices' leakage causes while running
.include spice/bgr.spice
.include benches/trim_drv.inc
.param pdon=1
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 pd bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* pd driven as the trim pins are: from the macro's supply behind 1 kOhm
epd npd 0 vdd 0 {pdon}
rpd npd pd 1k
.control
* POWER-DOWN: A 10 US RAMP FROM 0 V WITH PD HIGH
tran 0.5u 200u uic
meas tran ipd avg i(vdd) from=180u to=200u
meas tran vpd avg v(vref) from=180u to=200u
let ipdn = -1e9*ipd
let vpdm = 1000*vpd
echo "idd_pd_na = $&ipdn"
echo "vref_pd_mv = $&vpdm"

* RUNNING: VREF WITH AND WITHOUT THE OFF DEVICES
* Scaling a device's multiplier to 1e-9 removes all its currents (channel, junctions, GIDL) and
* leaves the rest of the circuit as it is.  The vref pull-down goes first, then every other off
* device; both ends of the range are read, so leakage that grows at 125 C shows as a TC.
alterparam pdon=0
reset
set n = msky130_fd_pr__nfet_01v8
set p = msky130_fd_pr__pfet_01v8
set pulldown = ( xptat.xmoffr )
set others = ( xbias.xmoffn xbias.xmoffcn xbias.xmoffsu xptat.xmoffa xptat.xmoffsu xptat.xmoffva xptat.xmoffvb xctat.xmoffo xctat.xmoffsw xctat.xmoffe )
set pmos = ( xbias.xmoffp xbias.xmoffc xptat.xmoffg xctat.xmoffg )
foreach t -40 125
  set temp=$t
  op
  set run = $curplot
  let vrun = v(vref)
  foreach d $pulldown
    alter @m.xdut.{$d}.{$n}[m] = 1e-9
  end
  op
  let shiftr = 1e6*({$run}.vrun - v(vref))
  echo "vref_pulldown_shift_uv = $&shiftr"
  foreach d $others
    alter @m.xdut.{$d}.{$n}[m] = 1e-9
  end
  foreach d $pmos
    alter @m.xdut.{$d}.{$p}[m] = 1e-9
  end
  op
  let shift = 1e6*({$run}.vrun - v(vref))
  echo "vref_leak_shift_uv = $&shift"
  if $t < 0
    set cold = "$&shift"
  else
    set hot = "$&shift"
  end
  foreach d $pulldown
    alter @m.xdut.{$d}.{$n}[m] = 1
  end
  foreach d $others
    alter @m.xdut.{$d}.{$n}[m] = 1
  end
  foreach d $pmos
    alter @m.xdut.{$d}.{$p}[m] = 1
  end
end
* the change of the end-point TC, in ppm/C of a 1 V reference
let tcl = ($hot - ($cold))/165
echo "tc_leak_ppm = $&tcl"
.endc
.end
