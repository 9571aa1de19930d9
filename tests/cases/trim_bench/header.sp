* header: what signoff's header gives the trim bench here, the supply and the known curve's parameters
.param vdd=1.8 v0=1 slope=30 zero=100 curv=-1e-7
