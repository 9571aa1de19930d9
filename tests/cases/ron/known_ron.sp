* known_ron: an R4 chain with the extracted core's node names (chain.sp), for tests/benches/ron.test.
* One current ichain runs down the chain; segment i is 2^i*rlsb*(1 + e<i>), and bit i's series and
* bypass switches are exactly rs<i> and rb<i> when on and 1/goff when off, so every ratio the bench
* prints is one of these resistances over rlsb.  lk<i> leaks from b<i> to vss.
.param vdd=1.8 rlsb=1k ichain=1u goff=1e-15
.param rs0=50 rs1=50 rs2=50 rs3=50 rs4=50 rs5=50 rs6=50 rs7=50
.param rb0=40 rb1=40 rb2=40 rb3=40 rb4=40 rb5=40 rb6=40 rb7=40
.param e0=0 e1=0 e2=0 e3=0 e4=0 e5=0 e6=0 e7=0
.param lk1=0 lk2=0 lk3=0 lk4=0 lk5=0 lk6=0 lk7=0
vdd vdd 0 {vdd}
