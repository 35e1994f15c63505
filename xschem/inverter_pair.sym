v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -100 -20 -60 -20 {}
L 4 60 -20 100 -20 {}
L 4 -100 20 -60 20 {}
L 4 60 20 100 20 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gate1 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=tank dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=gate2 dir=in}
B 5 97.5 17.5 102.5 22.5 {name=port dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {gate1} -55 -26 0 0 0.2 0.2 {}
T {gate2} -55 14 0 0 0.2 0.2 {}
T {tank} 55 -26 0 1 0.2 0.2 {}
T {port} 55 14 0 1 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 43 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} 60 -80 0 1 0.2 0.2 {}
