* stab: loop gain and phase margin of both feedback loops, code 128, 10 pF on Vref
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vbc 0 sleep run bgr_bias
xcore vdd 0 vbp aoa va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xptat vdd 0 vbc aob va vb vref sleep run bgr_ptat
xctat vdd 0 vbp vbc vb vc vcd e3 vref sleep run bgr_ctat
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* Probes that keep the DC point: the PTAT loop is broken at ao, between the amplifier's output (aoa)
* and the second stage (aob); the CTAT loop between the I_C copy (vcd) and the rest of vc.  Each is a
* 0 V source in series and a current source into the driven side: a voltage and a current injection
* give Middlebrook's Tv and Ti, and T = (Tv*Ti - 1)/(Tv + Ti + 2) whatever the impedances.
* probes: v(b) = v(a) + vpr; ipr pushes current into b
vprp aob aoa dc 0 ac 0
iprp 0 aob dc 0 ac 0
vprc vc vcd dc 0 ac 0
iprc 0 vc dc 0 ac 0
.control
op
* one pass a loop (1: PTAT, 2: CTAT): lp names it; vpr, ipr: its probe; na, nb: driving and driven sides
foreach k 1 2
  if $k = 1
    set lp = ptat
    set vpr = vprp
    set ipr = iprp
    set na = aoa
    set nb = aob
  else
    set lp = ctat
    set vpr = vprc
    set ipr = iprc
    set na = vcd
    set nb = vc
  end
  alter @{$vpr}[acmag] = 1
  ac dec 40 1 100meg
  let va1 = v($na)
  let vb1 = v($nb)
  set pv = $curplot
  alter @{$vpr}[acmag] = 0
  alter @{$ipr}[acmag] = 1
  ac dec 40 1 100meg
  let ib2 = {$vpr}#branch
  let tv = -{$pv}.va1/{$pv}.vb1
  let ti = ib2/(1 - ib2)
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  * measures named by loop, so a failed one cannot keep the other loop's value
  meas ac ugf_$lp when tmag=0 fall=1
  meas ac ph_$lp find tph at=ugf_$lp
  let pm = 180 + ph_$lp
  * a loop whose DC phase is not near 0 has positive feedback there: it has no margin
  if abs(tph[0]) > 90
    echo "positive feedback at DC"
    let pm = 0
  end
  echo "pm_{$lp}_deg = $&pm"
  let ugfk = ugf_$lp/1e3
  echo "ugf_{$lp}_khz = $&ugfk"
  let dcg = tmag[0]
  echo "dc_gain_{$lp}_db = $&dcg"
  alter @{$ipr}[acmag] = 0
end
.endc
.end
