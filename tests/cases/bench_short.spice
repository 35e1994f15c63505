* block with its port shorted to vss, so L(f)/L(100 MHz) and Q are 0/0
.subckt neg_inductor port vtune vdd vss
vshort port vss 0
.ends neg_inductor
