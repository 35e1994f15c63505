* two RC tails of 20 ns (gate1) and 40 ns (gate2) summed onto a 5 kOhm, 10 nH port
.subckt neg_inductor port vtune vdd vss
cgate1 gate1 vss 100f
rgate1 gate1 vss 200k
cgate2 gate2 vss 100f
rgate2 gate2 vss 400k
esum sum vss gate1 vss 1
einner inner sum gate2 vss 1
rport port middle 5k
lport middle inner 10n
.ends neg_inductor
