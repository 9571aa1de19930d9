* headroom: the amplifier tails' V_SD at code 128, and the output copies' margin at code 0
.include spice/bgr.spice
.include benches/trim_drv.inc
vdd vdd 0 {vdd}
xdut vdd 0 vref t0 t1 t2 t3 t4 t5 t6 t7 0 bgr
xdrv vdd t0 t1 t2 t3 t4 t5 t6 t7 trim_drv code=128
cload vref 0 10p
.control
* TAILS: INPUTS AT THEIR OPERATING V_EB
op
let vsd1 = 1000*(v(vdd) - v(xdut.xcore.xamp_t1))
let vsd2 = 1000*(v(vdd) - v(xdut.xcore.xamp_t2))
let m = vsd1
if vsd2 < m
  let m = vsd2
end
echo "tail1_vsd_mv = $&vsd1"
echo "tail2_vsd_mv = $&vsd2"
echo "tail_vsd_mv = $&m"

* OUTPUT COPIES: V_SD - V_DSsat of each copy and its cascode, at code 0 where Vref is highest
* (the masters' low-voltage cascodes are left out: their V_SD follows the master's V_SG)
alterparam trim_drv code=0
reset
op
set lvt = msky130_fd_pr__pfet_01v8_lvt
set copies = ( xptat.xma xptat.xmac xptat.xmb xptat.xmbc xptat.xmp xptat.xmpc xctat.xmd xctat.xmdc xctat.xmr xctat.xmrc xctat.xm3 xctat.xm3c )
let worst = 1e9
foreach d $copies
  let margin = 1000*(abs(@m.xdut.{$d}.{$lvt}[vds]) - abs(@m.xdut.{$d}.{$lvt}[vdsat]))
  if margin < worst
    let worst = margin
    set worst_dev = $d
  end
end
echo "copy_margin_mv = $&worst"
echo "least copy margin at $worst_dev"
.endc
.end
