* known_wake: Vref and the core start-up's gate su as piecewise-linear waves with the bench's node
* names (waves.sp), for tests/benches/wake.test.  Each wave is timed from pd's fall, which moves
* with the bench's hold parameter, so every crossing is at a known time after it.
.param vdd=1.8 hold=5u vf=1 vsl=0 extra=0
.param ta=1u va=0 tb=51u vb=1 tc=60u vc=1
.param tsa=0.2u tsb=0.6u tsc=5u vsu=1.8
.param dl={hold > 10u ? extra : 0}
