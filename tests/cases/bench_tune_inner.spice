* gyrator whose |L| dips from 10 nH to 6.25 nH at vtune 1.925 V (step 7), ratio 1.6, 1.294 from the ends alone
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*(1 + 0.6*(1 - (v(vtune)/1.925 - 1)*(v(vtune)/1.925 - 1)))*v(port)
cstate state vss 1p
.ends neg_inductor
