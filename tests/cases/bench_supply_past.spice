* as bench_supply_rising with 4.685 to 5.685 mA beside the pair, idd 6.01 mA at vtune 3.3 V
.subckt neg_inductor port vtune vdd vss
bsweep sweep vss v = v(vtune)/3.3

* BIAS
bbias1 bias1 vss v = v(vdd) - 1.35
bgate1 gate1 bias1 v = 50m + 100m*v(sweep)
bbias2 bias2 vss v = v(vdd) - 1.6
bgate2 gate2 bias2 v = 200m - 100m*v(sweep)
vbref bref vss 1.2
btank tank bref v = 30m - 60m*v(sweep)
bport port bias2 v = -40m + 20m*v(sweep)

* SUPPLY
bsupply vdd vss i = 4.685m + 1m*v(sweep)
x_pair gate1 gate2 vdd vss square_pair
.ends neg_inductor

.subckt square_pair gate1 gate2 vdd vss
xm_p1 vss gate1 vdd vdd square_pfet
xm_p2 vss gate2 vdd vdd square_pfet
.ends square_pair

.subckt square_pfet drain gate source bulk
msky130_fd_pr__pfet_g5v0d10v5 drain gate source bulk square_pmos w=10u l=1u
.model square_pmos pmos level=1 vto=-0.8 kp=100u lambda=0
.ends square_pfet
