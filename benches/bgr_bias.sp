* bgr_bias: the beta multiplier's current I_B, read as the current of a vbp-gated copy
.include spice/bgr_bias.spice
vdd vdd 0 {vdd}
* pd low runs the block; sleep and run are its own outputs
vpd pd 0 0
xdut vdd 0 vbp vbn vbc pd sleep run bgr_bias
* copy: a 20/8 pfet_01v8 from vdd as mp3, its drain held at 1.2 V
xcopy dcopy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcopy dcopy 0 1.2
.control
op
let ib = 1e6*i(vcopy)
echo "ib_ua = $&ib"
echo "vbc_v = $&v(vbc)"
echo "vcn_v = $&v(xdut.vcn)"
.endc
.end
