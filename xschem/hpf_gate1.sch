v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -330 200 -360 {lab=port}
N 200 -270 200 -240 {lab=gate1}
N 200 -240 200 -210 {lab=gate1}
N 200 -240 240 -240 {lab=gate1}
N 200 -150 200 -120 {lab=bias1}
N 180 -180 140 -180 {lab=vss}
C {ipin.sym} -160 -560 0 0 {name=p_port lab=port}
C {opin.sym} -160 -520 0 0 {name=p_gate1 lab=gate1}
C {ipin.sym} -160 -480 0 0 {name=p_bias1 lab=bias1}
C {iopin.sym} -160 -440 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 200 -360 0 0 {name=l_port1 lab=port}
C {lab_pin.sym} 240 -240 0 1 {name=l_gate11 lab=gate1}
C {lab_pin.sym} 200 -120 0 0 {name=l_bias11 lab=bias1}
C {lab_pin.sym} 140 -180 0 0 {name=l_vss1 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C_filter1
W="tcleval([lubnis::schematic::size filter1_capacitor w])"
L="tcleval([lubnis::schematic::size filter1_capacitor l])"
MF="tcleval([lubnis::schematic::size filter1_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -180 2 1 {name=R_filter1
W="tcleval([lubnis::schematic::size filter1_resistor w])"
L="tcleval([lubnis::schematic::size filter1_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
T {filter to gate 1} 100 -440 0 0 0.4 0.4 {}
