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
L 4 -120 -20 -80 -20 {}
L 4 80 -20 120 -20 {}
L 4 -120 20 -80 20 {}
L 4 0 100 0 140 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=tank dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=gate2 dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=bias2 dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {tank} -75 -26 0 0 0.2 0.2 {}
T {gate2} 75 -26 0 1 0.2 0.2 {}
T {bias2} -75 14 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {@symname} -80 -120 0 0 0.2 0.2 {}
T {@name} 80 -120 0 1 0.2 0.2 {}
