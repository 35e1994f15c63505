* as bench_shunt_c with 0.523324 pF, flatness 14.9 % at 200 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -10
lneg inner vss -300n
cshunt inner vss 0.523324p
.ends neg_inductor
