* plot_codes: end-point TC at 64 trim codes from 64*part, for make plots (part = 0 to 3 covers every code)
.include spice/bgr.spice
.param part=0
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
cload vref 0 10p
vpart npart 0 {part}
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
.control
* State is carried in variables, because let-vectors stay in the plot of the last analysis. The
* slope V(125) - V(-40) is carried in uV so that the six digits of $& lose nothing that matters.
op
set vddv = "$&v(vdd)"
let first = 64*@vpart[dc]
set code = "$&first"
repeat 64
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
  dc temp 27 27 1
  let vmid = v(vref)
  let tc = $slope/(vmid*165)
  echo "tc_code $code $slope $&vmid"
  echo "tc_ppm = $&tc"
  let nc = $code + 1
  set code = "$&nc"
end
.endc
.end
