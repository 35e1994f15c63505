* -10 Ohm, -300 nH and 2 nF in series, |L| 301.27 nH and flatness 10.09 % set at 20 MHz
.subckt neg_inductor port vtune vdd vss
rneg port inner -10
lneg inner middle -300n
cseries middle vss 2n
.ends neg_inductor
