* gyrator as bench_tune_falling with 0.51 in place of 1, ratio 1.51
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*(1 + 0.51*v(vtune)/3.3)*v(port)
cstate state vss 1p
.ends neg_inductor
