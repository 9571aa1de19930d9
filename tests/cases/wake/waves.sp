.subckt wk_bgr vdd vss vref
xptat vdd vss wk_ptat
* Vref: vf at the operating point and until 10 us, vsl in power-down from 11 us, then three corners
* counted from pd's fall (10.2 us + hold), later by dl after the long hold
vref vref vss dc {vf} pwl(0 {vf} 10u {vf} 11u {vsl} {10.2u + hold} {vsl} {10.2u + hold + dl + ta} {va}
+ {10.2u + hold + dl + tb} {vb} {10.2u + hold + dl + tc} {vc})
rref vref vss 1meg
.ends wk_bgr

.subckt wk_ptat vdd vss
* the core start-up's gate: 0 V until tsa after pd's fall, vsu at tsb, 0 V again at tsc
vsu su vss dc 0 pwl(0 0 {10.2u + hold + tsa} 0 {10.2u + hold + tsb} {vsu} {10.2u + hold + tsc} 0)
rsu su vss 1meg
.ends wk_ptat
