* series -10 Ohm and -300 nH, so |L| 300 nH at every frequency and Q 9.425 at 50 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -10
lneg inner vss -300n
.ends neg_inductor
