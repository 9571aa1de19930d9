* known_array: two ideal junctions of m1 and m2 units (junctions.sp) and the reference pair, with the bench's drive, for
* tests/benches/array.test.  At equal currents V(vb) - V(e1) = nd*(kT/q)*ln(m1/m2), 27 C in ngspice.
.param vdd=1.8 m1=24 m2=1 nd=1
vdd vdd 0 {vdd}
vbp vbp 0 {vdd}
rao ao 0 1meg
ib vdd vb dc 1u
ia vdd va dc 1u
ie3 vdd e3 dc 40n
ic vdd vc dc 0.5u
* the reference pair: ideal unit junctions at a Q2 unit's and a Q1 unit's current, V_T*ln 24 apart
dref2 nref2 0 arr_unit
dref1 nref1 0 arr_unit
.model arr_unit d is=1e-17 n=1
iref2 vdd nref2 dc 250n
iref1 vdd nref1 dc {1u/96}
