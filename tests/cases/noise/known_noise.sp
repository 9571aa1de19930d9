* known_noise: a resistor's thermal noise through a one-pole filter on vref (filter.sp), for
* tests/benches/noise.test.  The density is 4kTR/(1 + (f/fc)^2), fc = 1/(2 pi rn cn), so the power
* from f1 to f2 is 4kTR*fc*(atan(f2/fc) - atan(f1/fc)).  The pins are left open (filter.sp loads them).
.param vdd=1.8 rn=1g cn=1p
vdd vdd 0 {vdd} ac 1
