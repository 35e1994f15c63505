* series -31.3116 Ohm and -300 nH, Q 3.01 at 50 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -31.3116
lneg inner vss -300n
.ends neg_inductor
