* series -10 Ohm and -300 nH with the vtune port left out
.subckt neg_inductor port vdd vss
rneg port inner -10
lneg inner vss -300n
.ends neg_inductor
