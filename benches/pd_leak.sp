* pd_leak: the shift of Vref, running, that the power-down devices' off leakage causes
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* RUNNING: VREF WITH AND WITHOUT THE OFF DEVICES
* Scaling a device's multiplier to 1e-9 removes all its currents (channel, junctions, GIDL) and
* leaves the rest of the circuit as it is.  The vref pull-down goes first, then every other off
* device; both ends of the range are read, so leakage that grows at 125 C shows as a TC.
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
