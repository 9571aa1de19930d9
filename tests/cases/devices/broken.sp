* broken: a deck that ngspice cannot run
.include spice/bgr.spice
vdd vdd 0 {vdd}
xdut vdd 0 vref nosuchcell
.control
op
set copies = ( xptat.xma )
echo "copies = 1"
.endc
.end
