* known_pd: a stand-in macro (leaks.sp on nfet.sp and pfet.sp) for tests/benches/pd.test.
* In power-down it draws ipd and holds vref at vpd; running, vref = R2*(iref + ge*v(e3) + gg*v(gp)),
* and every off device leaks gmin times its drain voltage (100 pA a volt), so each Vref shift
* follows from the parameters.
.options gmin=1e-10
.param vdd=1.8 pdon=1 ipd=20n irun=10u iburst=0 vpd=2m
.param iref=2.5u rtwo=400k tc=0 ge=0 gg=0 ie=1u re=500k ig=1u rg=500k
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 vref pd pd_bgr pdon={pdon}
