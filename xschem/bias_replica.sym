v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 100 -80 140 -80 {}
L 4 100 -40 140 -40 {}
L 4 100 0 140 0 {}
L 4 -140 -20 -100 -20 {}
L 4 -140 20 -100 20 {}
L 4 100 40 140 40 {}
L 4 100 80 140 80 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
B 5 137.5 -82.5 142.5 -77.5 {name=bias1 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=bias2 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=bref dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vcn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vcp dir=in}
B 5 137.5 37.5 142.5 42.5 {name=replica_source_n1 dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=replica_source_p1 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {bias1} 95 -86 0 1 0.2 0.2 {}
T {bias2} 95 -46 0 1 0.2 0.2 {}
T {bref} 95 -6 0 1 0.2 0.2 {}
T {vcn} -95 -26 0 0 0.2 0.2 {}
T {vcp} -95 14 0 0 0.2 0.2 {}
T {replica_source_n1} 95 34 0 1 0.2 0.2 {}
T {replica_source_p1} 95 74 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.2 0.2 {}
T {@name} 100 -120 0 1 0.2 0.2 {}
