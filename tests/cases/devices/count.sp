* count: how many devices each list holds, and one of their parameters
.include spice/bgr.spice
vdd vdd 0 {vdd}
xdut vdd 0 vref bgr
rl vref 0 100k
.control
op
set copies = ( xptat.xma xptat.xmac )
set offs = ( xptat.xmoff )
let k = 0
let wsum = 0
foreach d $copies
  let k = k + 1
  let wsum = wsum + @m.xdut.{$d}.m1[w]
end
echo "copies = $&k"
echo "copy_width_um = $&wsum"
let k = 0
foreach d $offs
  let k = k + 1
end
echo "offs = $&k"
.endc
.end
