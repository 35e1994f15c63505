v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -120 -60 -80 -60 {}
L 4 80 -60 120 -60 {}
L 4 -120 -20 -80 -20 {}
L 4 80 -20 120 -20 {}
L 4 -120 20 -80 20 {}
L 4 -120 60 -80 60 {}
L 4 80 20 120 20 {}
L 4 80 60 120 60 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=gate1 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=tank dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=gate2 dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=port dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vcn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vcp dir=in}
B 5 117.5 17.5 122.5 22.5 {name=source_n1 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=source_p1 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {gate1} -75 -66 0 0 0.2 0.2 {}
T {gate2} -75 -26 0 0 0.2 0.2 {}
T {vcn} -75 14 0 0 0.2 0.2 {}
T {vcp} -75 54 0 0 0.2 0.2 {}
T {tank} 75 -66 0 1 0.2 0.2 {}
T {port} 75 -26 0 1 0.2 0.2 {}
T {source_n1} 75 14 0 1 0.2 0.2 {}
T {source_p1} 75 54 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
