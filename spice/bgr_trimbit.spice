.subckt bgr_trimbit vdd vss t top mid bot
* The segment runs top -> mid, the series switch mid -> bot and the bypass switch top -> bot.  A high
* bit turns the series switch on and the bypass off, so exactly one equal switch is in the path at
* every code and its Ron is no trim error.
* first inverter: long L, so a pin held at mid-level draws well under 1 uA.  The NMOS gate
* (2/8, ~130 fF to vss) is five times the PMOS one (0.42/8, to the n-well at vdd), so an open pin
* couples to under 0.2*vdd during a supply ramp, tb rises and the keeper takes hold.  (With equal
* gates an open pin rose to 0.71 V and read as 1.)
xmi1n tb t vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1p tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: weak pull-down (0.42/8) gated by tb holds an open pin at 0 from power-up; a driven-high
* pin turns it off, so it draws no static current in either state
xmkp t tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter: restores sharp rail-to-rail edges for the switch gates
xmi2n tbuf tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p tbuf tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* switches: standard-Vt 48/0.5, four fingers of 12 um with shared diffusions.  Ron up to 0.06 R_LSB
* (ron: ff_hot at 125 C, low R).  Folding matters for leakage at 125 C: a single 60 um finger
* (17 um^2 and 120 um of junction edge on each chain node) leaked enough to bend the 127 -> 128 step;
* inner strips face gates, not isolation, so only the outer source edges count.
xmss mid tbuf bot vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmsb top tb bot vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
.ends bgr_trimbit
