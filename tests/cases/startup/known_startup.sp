* known_startup: Vref, the bias's R_B voltage and its start-up gate as piecewise-linear waves with
* the bench's node names (ramps.sp), for tests/benches/startup.test.  Each is a source whose DC value
* (vf, bf, sudc) is the operating point and whose transient runs from 0 V through three corners,
* so every crossing of the bench's bands is at a known time.  The supply ramps as in the bench.
.param vdd=1.8 vf=1 bf=0.3 sudc=0
.param ta=10u va=0 tb=60u vb=1 tc=70u vc=1
.param tba=10u vba=0 tbb=30u vbb=0.3 tbc=40u vbc=0.3
.param tsa=5u vsa=1.5 tsb=15u vsb=1.5 tsc=20u vsc=0
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
