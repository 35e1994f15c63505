* -10 nH shunted by 20 mS times (1 + (3.3 - vtune)/3.3), so Q and flatness are worse at vtune 0
.subckt neg_inductor port vtune vdd vss
lneg port vss -10n
bloss port vss i = 20m*(1 + (3.3 - v(vtune))/3.3)*v(port)
.ends neg_inductor
