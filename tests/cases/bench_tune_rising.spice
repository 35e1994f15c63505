* gyrator of 1 pF with 10 mS and 10 mS/(1 + 0.75 vtune/3.3), |L| = 10 nH (1 + 0.75 vtune/3.3), ratio 1.75
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*v(port)/(1 + 0.75*v(vtune)/3.3)
cstate state vss 1p
.ends neg_inductor
