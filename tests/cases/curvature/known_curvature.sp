* known_curvature: Vref = v0 + a*(T - 27) + c*(T - 27)^2 (bowed.sp), for
* tests/benches/curvature.test.  The quadratic's distance from its chord over -40 to 125 C is
* c*(T + 40)*(T - 125), so on the bench's 5 C grid the bow is 6800*|c| (at 40 and 45 C).
.param vdd=1.8 v0=1 a=0 c=0
vdd vdd 0 {vdd}
