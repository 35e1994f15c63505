v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -330 220 -360 {lab=vtune}
N 220 -270 220 -240 {lab=vtune}
N 220 -300 260 -300 {lab=vdd}
N 180 -300 40 -300 {lab=tank}
N 40 -300 40 -270 {lab=tank}
N 40 -300 0 -300 {lab=tank}
N 40 -210 40 -180 {lab=vss}
C {iopin.sym} -160 -560 0 0 {name=p_tank lab=tank}
C {ipin.sym} -160 -520 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -160 -480 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -160 -440 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 220 -360 0 0 {name=l_vtune1 lab=vtune}
C {lab_pin.sym} 220 -240 0 0 {name=l_vtune2 lab=vtune}
C {lab_pin.sym} 260 -300 0 1 {name=l_vdd1 lab=vdd}
C {lab_pin.sym} 0 -300 0 0 {name=l_tank1 lab=tank}
C {lab_pin.sym} 40 -180 0 0 {name=l_vss1 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M_varactor
L="tcleval([lubnis::schematic::size varactor l])"
W="tcleval([lubnis::schematic::size varactor w])"
nf="tcleval([lubnis::schematic::size varactor fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -240 0 0 {name=C_tank
W="tcleval([lubnis::schematic::size tank_capacitor w])"
L="tcleval([lubnis::schematic::size tank_capacitor l])"
MF="tcleval([lubnis::schematic::size tank_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
T {varactor and tank capacitor} 0 -420 0 0 0.4 0.4 {}
