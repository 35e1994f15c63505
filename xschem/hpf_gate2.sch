v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -330 200 -360 {lab=tank}
N 200 -270 200 -240 {lab=gate2}
N 200 -240 200 -210 {lab=gate2}
N 200 -240 240 -240 {lab=gate2}
N 200 -150 200 -120 {lab=bias2}
N 180 -180 140 -180 {lab=vss}
C {ipin.sym} -160 -560 0 0 {name=p_tank lab=tank}
C {opin.sym} -160 -520 0 0 {name=p_gate2 lab=gate2}
C {ipin.sym} -160 -480 0 0 {name=p_bias2 lab=bias2}
C {iopin.sym} -160 -440 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 200 -360 0 0 {name=l_tank1 lab=tank}
C {lab_pin.sym} 240 -240 0 1 {name=l_gate21 lab=gate2}
C {lab_pin.sym} 200 -120 0 0 {name=l_bias21 lab=bias2}
C {lab_pin.sym} 140 -180 0 0 {name=l_vss1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C_filter2
W="tcleval([lubnis::schematic::size filter2_capacitor w])"
L="tcleval([lubnis::schematic::size filter2_capacitor l])"
MF="tcleval([lubnis::schematic::size filter2_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -180 2 1 {name=R_filter2
W="tcleval([lubnis::schematic::size filter2_resistor w])"
L="tcleval([lubnis::schematic::size filter2_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
T {filter to gate 2} 100 -440 0 0 0.4 0.4 {}
