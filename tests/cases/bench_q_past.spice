* series -31.521 Ohm and -300 nH, Q 2.99 at 50 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -31.521
lneg inner vss -300n
.ends neg_inductor
