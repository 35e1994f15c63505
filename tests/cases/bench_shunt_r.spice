* -300 nH shunted by -2 kOhm, |L| 297.36 nH and Re Z -17.61 Ohm, Q 5.305 least at 200 MHz
.subckt neg_inductor port vtune vdd vss
lneg port vss -300n
rneg port vss -2k
.ends neg_inductor
