* inverter_pair reference network

.subckt inverter_pair gate1 tank gate2 port vdd vss
* INVERTER 1
vtrip1 trip1 vss 1.55
gtrans1 tank trip1 gate1 trip1 3.0m
rout1 tank trip1 20k
cgate1 gate1 vss 400f

* INVERTER 2
vtrip2 trip2 vss 1.60
gtrans2 port trip2 gate2 trip2 4.5m
rout2 port trip2 10k
cgate2 gate2 vss 700f

* SUPPLY
isupply vdd vss 1.2m
.ends
