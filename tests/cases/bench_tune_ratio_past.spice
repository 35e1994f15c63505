* gyrator as bench_tune_falling with 0.49 in place of 1, ratio 1.49
.subckt neg_inductor port vtune vdd vss
gport vss port state vss 10m
bstate vss state i = 10m*(1 + 0.49*v(vtune)/3.3)*v(port)
cstate state vss 1p
.ends neg_inductor
