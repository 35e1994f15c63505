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
L 4 80 -20 120 -20 {}
L 4 -120 -20 -80 -20 {}
L 4 0 -140 0 -100 {}
L 4 0 100 0 140 {}
B 5 117.5 -22.5 122.5 -17.5 {name=tank dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vtune dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {tank} 75 -26 0 1 0.2 0.2 {}
T {vtune} -75 -26 0 0 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
