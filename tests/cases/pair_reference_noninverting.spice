* inverter_pair reference network, inverter 2 non-inverting

.subckt inverter_pair gate1 tank gate2 port vcn vcp source_n1 source_p1 vdd vss
* INVERTER 1
* trip point from vcn, so the bench must bring the cascode bias in
etrip1 trip1 vss vcn vss 0.5
gtrans1 tank trip1 gate1 trip1 3.0m
rout1 tank trip1 20k
cgate1 gate1 vss 400f

* INVERTER 2
vtrip2 trip2 vss 1.60
gtrans2 trip2 port gate2 trip2 4.5m
rout2 port trip2 10k
cgate2 gate2 vss 700f

* SUPPLY
isupply vdd vss 1.2m
.ends

* CASCODE BIAS
* vcn at 3.1 V sets inverter 1's trip point, and the branch draws about 0.5 mA
* that the pair's current must not see.
.subckt cascode_bias vcn vcn_source vcp vcp_source vdd vss
rvcn_top vdd vcn 20k
rvcn_bottom vcn vss 310k
rvcp_top vdd vcp 310k
rvcp_bottom vcp vss 20k
rload vdd vss 6.6k
rvcn_source vcn_source vss 1meg
rvcp_source vcp_source vss 1meg
.ends
