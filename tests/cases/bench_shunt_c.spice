* -10 Ohm in series with -300 nH shunted by 0.33 pF, |L| 288.72 nH and flatness 10.14 % set at 200 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -10
lneg inner vss -300n
cshunt inner vss 0.33p
.ends neg_inductor
