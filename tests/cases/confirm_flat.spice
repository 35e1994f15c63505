* -10 nH in series with -2 nH shunted by 0.125 Ohm, so L falls off above 10 MHz
.subckt neg_inductor port vtune vdd vss
lseries port inner -10n
lshunt inner vss -2n
rshunt inner vss 0.125
.ends neg_inductor
