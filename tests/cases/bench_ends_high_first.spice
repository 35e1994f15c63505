* vtune 0 is -5 Ohm and -500 nH shunted by 0.1 pF, vtune 3.3 V is -12 Ohm and -150 nH
.subckt neg_inductor port vtune vdd vss
* The port current is blended from two copies driven by v(port), because
* ngspice 45 holds a voltage-controlled switch at roff in AC analysis.
bport port vss i = (1 - v(vtune)/3.3)*i(vzero) + v(vtune)/3.3*i(vtop)

* VTUNE 0
ezero zero_drive vss port vss 1
vzero zero_drive zero_inner 0
rzero zero_inner zero_tank -5
lzero zero_tank vss -500n
czero zero_tank vss 0.1p

* VTUNE 3.3 V
etop top_drive vss port vss 1
vtop top_drive top_inner 0
rtop top_inner top_tank -12
ltop top_tank vss -150n
.ends neg_inductor
