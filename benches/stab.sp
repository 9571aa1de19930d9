* stab: loop gain and phase margin of both feedback loops, code 128, 10 pF on Vref.
* The leaves are wired here as in bgr, with one probe in each loop that keeps the DC point:
*   PTAT loop: at ao, between the amplifier's output (core side, aoa) and the second stage (aob);
*   CTAT loop: between the I_C copy (vcd) and the rest of vc (R3 and the OTA's sense input).
* Each probe is a 0 V source vpr in series (driving side -> driven side) and a current source ipr
* into the driven side.  Two AC runs (voltage, then current injection) give Middlebrook's voltage
* and current loop gains, Tv = -v(a)/v(b) and Ti = -i_a/i_b, and the loop gain
* T = (Tv*Ti - 1)/(Tv + Ti + 2), exact whatever the impedances on either side of the break.
* PM = 180 + phase(T) where |T| falls through 1; tested on known loops in tests/benches/stab.test.
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vbc bgr_bias
xcore vdd 0 vbp aoa va vb e3 vc vref t0 t1 t2 t3 t4 t5 t6 t7 bgr_core
xptat vdd 0 vbc aob va vb vref bgr_ptat
xctat vdd 0 vbp vbc vb vc vcd e3 vref bgr_ctat
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
* probes: v(b) = v(a) + vpr; ipr pushes current into b
vprp aob aoa dc 0 ac 0
iprp 0 aob dc 0 ac 0
vprc vc vcd dc 0 ac 0
iprc 0 vc dc 0 ac 0
.control
op
* ---- PTAT loop ----
alter @vprp[acmag] = 1
ac dec 40 1 100meg
let va1 = v(aoa)
let vb1 = v(aob)
set pv = $curplot
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 40 1 100meg
let ib2 = vprp#branch
let tv = -{$pv}.va1/{$pv}.vb1
let ti = ib2/(1 - ib2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_p when tmag=0 fall=1
meas ac ph_p find tph at=ugf_p
let pm = 180 + ph_p
* a loop whose DC phase is not near 0 has positive feedback there: it has no margin
if abs(tph[0]) > 90
  echo "positive feedback at DC"
  let pm = 0
end
echo "pm_ptat_deg = $&pm"
let ugfk = ugf_p/1e3
echo "ugf_ptat_khz = $&ugfk"
let dcg = tmag[0]
echo "dc_gain_ptat_db = $&dcg"
alter @iprp[acmag] = 0
* ---- CTAT loop ----
alter @vprc[acmag] = 1
ac dec 40 1 100meg
let va1 = v(vcd)
let vb1 = v(vc)
set pv = $curplot
alter @vprc[acmag] = 0
alter @iprc[acmag] = 1
ac dec 40 1 100meg
let ib2 = vprc#branch
let tv = -{$pv}.va1/{$pv}.vb1
let ti = ib2/(1 - ib2)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_c when tmag=0 fall=1
meas ac ph_c find tph at=ugf_c
let pm = 180 + ph_c
* a loop whose DC phase is not near 0 has positive feedback there: it has no margin
if abs(tph[0]) > 90
  echo "positive feedback at DC"
  let pm = 0
end
echo "pm_ctat_deg = $&pm"
let ugfk = ugf_c/1e3
echo "ugf_ctat_khz = $&ugfk"
let dcg = tmag[0]
echo "dc_gain_ctat_db = $&dcg"
.endc
.end
