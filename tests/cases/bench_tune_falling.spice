* gyrator of 1 pF with 10 mS and 10 mS times (1 + vtune/3.3), |L| = 10 nH/(1 + vtune/3.3), ratio 2
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*(1 + v(vtune)/3.3)*v(port)
cstate state vss 1p
.ends neg_inductor
