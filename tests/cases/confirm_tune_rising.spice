* gyrator of 1 pF with 10 mS and 10 mS times (1 + (3.3 - vtune)/6.6), L = -10 nH / 1.5 at vtune 0
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*(1 + (3.3 - v(vtune))/6.6)*v(port)
cstate state vss 1p
.ends neg_inductor
