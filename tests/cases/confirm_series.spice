* negative inductor as a series R-L, -10 nH and -2 Ohm
.subckt neg_inductor port vtune vdd vss
rneg port inner -2
lneg inner vss -10n
.ends neg_inductor
