* pins_direct: the pin drivers of benches/codes.sp (vp0..vp7 behind 1 kOhm, changed with alter)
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
