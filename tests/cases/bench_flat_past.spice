* as bench_shunt_c with 0.532119 pF, flatness 15.1 % at 200 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -10
lneg inner vss -300n
cshunt inner vss 0.532119p
.ends neg_inductor
