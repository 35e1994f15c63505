* block with its port left open, so the port rests on rshunt alone
.subckt neg_inductor port vtune vdd vss
rload vdd vss 1k
.ends neg_inductor
