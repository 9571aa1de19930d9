* codes: end-point TC at every code, its largest step and its smallest step along the code
.include spice/bgr.spice
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
cload vref 0 10p
* the pins: plain sources behind 1 kOhm, changed with alter (a static bench)
rt0 t0 p0 1k
rt1 t1 p1 1k
rt2 t2 p2 1k
rt3 t3 p3 1k
rt4 t4 p4 1k
rt5 t5 p5 1k
rt6 t6 p6 1k
rt7 t7 p7 1k
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vp6 p6 0 0
vp7 p7 0 0
* KLU, and no plain Newton try before gmin stepping: each of the 768 cold operating points solves
* about three times faster, to the same figures
.option klu noopiter
.control
* ngspice keeps let-vectors in the plot of the last analysis, so the loop carries its state in
* variables (set) and converts with $& (six digits) after each analysis.  V(125) - V(-40) is taken
* within one DC sweep (-40 and 125 C) and carried in uV, so the six digits lose nothing that matters.
* Only vref and vdd are saved, and each code's plots are destroyed: 768 plots of every node of the
* extracted core took 2 GB and slowed each analysis about five times.
save v(vref) v(vdd)
* the codes run: the whole range here; benches/codes.tcl runs parts of it at once
set first = 0
set count = 256
op
set vddv = "$&v(vdd)"
set code = $first
set stepmin = 1e9
set stepmax = -1e9
repeat $count
  let rem = $code
  set bit = 0
  repeat 8
    let b = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let lvl = b*$vddv
    alter vp{$bit} dc = $&lvl
    let nb = $bit + 1
    set bit = "$&nb"
  end
  dc temp -40 125 165
  let sl = 1e6*(v(vref)[1] - v(vref)[0])
  set slope = "$&sl"
  set temp=27
  op
  set vmid = "$&v(vref)"
  let tc = $slope/($vmid*165)
  echo "code_tc $code = $&tc"
  if $code = $first
    set tc0 = "$&tc"
  else
    let st = tc - $tcprev
    if st < $stepmin
      set stepmin = "$&st"
      set codemin = $code
    end
    if st > $stepmax
      set stepmax = "$&st"
      set codemax = $code
    end
  end
  set tcprev = "$&tc"
  let nc = $code + 1
  set code = "$&nc"
  destroy all
end
* tcprev now holds the TC of the last code
let up = $tcprev - $tc0
if up > 0
  let smin = $stepmin
  set cworst = $codemin
else
  let smin = -($stepmax)
  set cworst = $codemax
end
let smax = abs($stepmax)
if abs($stepmin) > smax
  let smax = abs($stepmin)
end
echo "tc0_ppm = $tc0"
echo "tc255_ppm = $tcprev"
echo "tc_step_max_ppm = $&smax"
echo "tc_step_min_ppm = $&smin"
* the code c whose step c-1 -> c is the smallest signed step
echo "tc_step_min_code = $cworst"
.endc
.end
