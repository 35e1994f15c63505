* -10 nH shunted by 20 mS times (1 + vtune/3.3), so Q and flatness are worse at vtune 3.3
.subckt neg_inductor port vtune vdd vss
lneg port vss -10n
bloss port vss i = 20m*(1 + v(vtune)/3.3)*v(port)
.ends neg_inductor
