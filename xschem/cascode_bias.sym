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
L 4 100 -60 140 -60 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
L 4 100 60 140 60 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vcn dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=vcn_source dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vcp dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vcp_source dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vcn} 95 -66 0 1 0.2 0.2 {}
T {vcn_source} 95 -26 0 1 0.2 0.2 {}
T {vcp} 95 14 0 1 0.2 0.2 {}
T {vcp_source} 95 54 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -100 -120 0 0 0.2 0.2 {}
T {@name} 100 -120 0 1 0.2 0.2 {}
