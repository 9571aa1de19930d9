.subckt hr_bgr vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7
xcore vdd vss t7 hr_core
xptat vdd vss t7 hr_ptat
xctat vdd vss t7 hr_ctat
rref vref vss 1meg
rl0 t0 vss 1g
rl1 t1 vss 1g
rl2 t2 vss 1g
rl3 t3 vss 1g
rl4 t4 vss 1g
rl5 t5 vss 1g
rl6 t6 vss 1g
rl7 t7 vss 1g
.ends hr_bgr

.subckt hr_core vdd vss t7
* tails vsd1 and vsd2 below vdd from code 128, half as far below it
btail1 xamp_t1 vss v = v(vdd) - vsd1*(1 + u(v(t7) - v(vdd)/2))/2
btail2 xamp_t2 vss v = v(vdd) - vsd2*(1 + u(v(t7) - v(vdd)/2))/2
.ends hr_core

.subckt hr_ptat vdd vss t7
* Gates vsg below vdd.  Each drain sits V_DSsat + mg_<device> below vdd below code 128, and
* 0.1 V lower from code 128.
bgate g vss v = v(vdd) - vsg
xma dma g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bma dma vss v = v(vdd) - (vsg - vt) - mg_ma - 0.1*u(v(t7) - v(vdd)/2)
xmac dmac g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmac dmac vss v = v(vdd) - (vsg - vt) - mg_mac - 0.1*u(v(t7) - v(vdd)/2)
xmb dmb g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmb dmb vss v = v(vdd) - (vsg - vt) - mg_mb - 0.1*u(v(t7) - v(vdd)/2)
xmbc dmbc g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmbc dmbc vss v = v(vdd) - (vsg - vt) - mg_mbc - 0.1*u(v(t7) - v(vdd)/2)
xmp dmp g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmp dmp vss v = v(vdd) - (vsg - vt) - mg_mp - 0.1*u(v(t7) - v(vdd)/2)
xmpc dmpc g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmpc dmpc vss v = v(vdd) - (vsg - vt) - mg_mpc - 0.1*u(v(t7) - v(vdd)/2)
.ends hr_ptat

.subckt hr_ctat vdd vss t7
* Gates vsg below vdd.  Each drain sits V_DSsat + mg_<device> below vdd below code 128, and
* 0.1 V lower from code 128.
bgate g vss v = v(vdd) - vsg
xmd dmd g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmd dmd vss v = v(vdd) - (vsg - vt) - mg_md - 0.1*u(v(t7) - v(vdd)/2)
xmdc dmdc g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmdc dmdc vss v = v(vdd) - (vsg - vt) - mg_mdc - 0.1*u(v(t7) - v(vdd)/2)
xmr dmr g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmr dmr vss v = v(vdd) - (vsg - vt) - mg_mr - 0.1*u(v(t7) - v(vdd)/2)
xmrc dmrc g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bmrc dmrc vss v = v(vdd) - (vsg - vt) - mg_mrc - 0.1*u(v(t7) - v(vdd)/2)
xm3 dm3 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bm3 dm3 vss v = v(vdd) - (vsg - vt) - mg_m3 - 0.1*u(v(t7) - v(vdd)/2)
xm3c dm3c g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
bm3c dm3c vss v = v(vdd) - (vsg - vt) - mg_m3c - 0.1*u(v(t7) - v(vdd)/2)
.ends hr_ctat
