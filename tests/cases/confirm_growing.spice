* RC tail growing at 1/(200 ns) on gate1, onto a 5 kOhm, 10 nH port
.subckt neg_inductor port vtune vdd vss
cgate1 gate1 vss 100f
rgate1 gate1 vss -2meg
einner inner vss gate1 vss 1
rport port middle 5k
lport middle inner 10n
.ends neg_inductor
