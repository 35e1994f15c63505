v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -530 220 -560 {lab=vdd}
N 220 -500 260 -500 {lab=vdd}
N 220 -470 220 -450 {lab=replica_source_p1}
N 220 -450 220 -430 {lab=replica_source_p1}
N 220 -450 260 -450 {lab=replica_source_p1}
N 220 -400 260 -400 {lab=replica_source_p1}
N 180 -400 140 -400 {lab=vcp}
N 220 -370 220 -340 {lab=bias1}
N 220 -340 220 -310 {lab=bias1}
N 220 -340 260 -340 {lab=bias1}
N 220 -280 260 -280 {lab=vss}
N 180 -280 140 -280 {lab=vcn}
N 220 -250 220 -230 {lab=replica_source_n1}
N 220 -230 220 -210 {lab=replica_source_n1}
N 220 -230 260 -230 {lab=replica_source_n1}
N 220 -180 260 -180 {lab=vss}
N 220 -150 220 -120 {lab=vss}
N 180 -500 100 -500 {lab=bias1}
N 100 -500 100 -340 {lab=bias1}
N 100 -340 100 -180 {lab=bias1}
N 100 -180 180 -180 {lab=bias1}
N 100 -340 220 -340 {lab=bias1}
N 620 -430 620 -460 {lab=vdd}
N 620 -400 660 -400 {lab=vdd}
N 620 -370 620 -340 {lab=bias2}
N 620 -340 620 -310 {lab=bias2}
N 620 -280 660 -280 {lab=vss}
N 620 -250 620 -220 {lab=vss}
N 580 -400 540 -400 {lab=bias2}
N 540 -400 540 -340 {lab=bias2}
N 540 -340 540 -280 {lab=bias2}
N 540 -280 580 -280 {lab=bias2}
N 540 -340 620 -340 {lab=bias2}
N 1120 -430 1120 -460 {lab=vdd}
N 1120 -400 1160 -400 {lab=vdd}
N 1120 -370 1120 -340 {lab=bref}
N 1120 -340 1120 -310 {lab=bref}
N 1120 -280 1160 -280 {lab=vss}
N 1120 -250 1120 -220 {lab=vss}
N 1080 -400 1040 -400 {lab=bref}
N 1040 -400 1040 -340 {lab=bref}
N 1040 -340 1040 -280 {lab=bref}
N 1040 -280 1080 -280 {lab=bref}
N 1040 -340 1120 -340 {lab=bref}
N 620 -340 840 -340 {lab=bias2}
N 840 -340 840 -310 {lab=bias2}
N 840 -340 880 -340 {lab=bias2}
N 840 -250 840 -220 {lab=vss}
N 1120 -340 1200 -340 {lab=bref}
C {opin.sym} -160 -560 0 0 {name=p_bias1 lab=bias1}
C {opin.sym} -160 -520 0 0 {name=p_bias2 lab=bias2}
C {opin.sym} -160 -480 0 0 {name=p_bref lab=bref}
C {ipin.sym} -160 -440 0 0 {name=p_vcn lab=vcn}
C {ipin.sym} -160 -400 0 0 {name=p_vcp lab=vcp}
C {iopin.sym} -160 -360 0 0 {name=p_replica_source_n1 lab=replica_source_n1}
C {iopin.sym} -160 -320 0 0 {name=p_replica_source_p1 lab=replica_source_p1}
C {iopin.sym} -160 -280 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -160 -240 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 220 -560 0 0 {name=l_vdd1 lab=vdd}
C {lab_pin.sym} 260 -500 0 1 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} 260 -450 0 1 {name=l_replica_source_p11 lab=replica_source_p1}
C {lab_pin.sym} 260 -400 0 1 {name=l_replica_source_p12 lab=replica_source_p1}
C {lab_pin.sym} 140 -400 0 0 {name=l_vcp1 lab=vcp}
C {lab_pin.sym} 260 -340 0 1 {name=l_bias11 lab=bias1}
C {lab_pin.sym} 260 -280 0 1 {name=l_vss1 lab=vss}
C {lab_pin.sym} 140 -280 0 0 {name=l_vcn1 lab=vcn}
C {lab_pin.sym} 260 -230 0 1 {name=l_replica_source_n11 lab=replica_source_n1}
C {lab_pin.sym} 260 -180 0 1 {name=l_vss2 lab=vss}
C {lab_pin.sym} 220 -120 0 0 {name=l_vss3 lab=vss}
C {lab_pin.sym} 620 -460 0 0 {name=l_vdd3 lab=vdd}
C {lab_pin.sym} 660 -400 0 1 {name=l_vdd4 lab=vdd}
C {lab_pin.sym} 660 -280 0 1 {name=l_vss4 lab=vss}
C {lab_pin.sym} 620 -220 0 0 {name=l_vss5 lab=vss}
C {lab_pin.sym} 1120 -460 0 0 {name=l_vdd5 lab=vdd}
C {lab_pin.sym} 1160 -400 0 1 {name=l_vdd6 lab=vdd}
C {lab_pin.sym} 1160 -280 0 1 {name=l_vss6 lab=vss}
C {lab_pin.sym} 1120 -220 0 0 {name=l_vss7 lab=vss}
C {lab_pin.sym} 880 -340 0 1 {name=l_bias21 lab=bias2}
C {lab_pin.sym} 840 -220 0 0 {name=l_vss8 lab=vss}
C {lab_pin.sym} 1200 -340 0 1 {name=l_bref1 lab=bref}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=M_replica1_p
L="tcleval([lubnis::schematic::size replica1 l])"
W="tcleval([lubnis::schematic::size replica1 wp])"
nf="tcleval([lubnis::schematic::size replica1 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M_replica1_cascode_p
L="tcleval([lubnis::schematic::size replica1_cascode l])"
W="tcleval([lubnis::schematic::size replica1_cascode wp])"
nf="tcleval([lubnis::schematic::size replica1_cascode fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -280 0 0 {name=M_replica1_cascode_n
L="tcleval([lubnis::schematic::size replica1_cascode l])"
W="tcleval([lubnis::schematic::size replica1_cascode wn])"
nf="tcleval([lubnis::schematic::size replica1_cascode fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=M_replica1_n
L="tcleval([lubnis::schematic::size replica1 l])"
W="tcleval([lubnis::schematic::size replica1 wn])"
nf="tcleval([lubnis::schematic::size replica1 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M_replica2_p
L="tcleval([lubnis::schematic::size replica2 l])"
W="tcleval([lubnis::schematic::size replica2 wp])"
nf="tcleval([lubnis::schematic::size replica2 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -280 0 0 {name=M_replica2_n
L="tcleval([lubnis::schematic::size replica2 l])"
W="tcleval([lubnis::schematic::size replica2 wn])"
nf="tcleval([lubnis::schematic::size replica2 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -400 0 0 {name=M_reference_p
L="tcleval([lubnis::schematic::size reference l])"
W="tcleval([lubnis::schematic::size reference wp])"
nf="tcleval([lubnis::schematic::size reference fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -280 0 0 {name=M_reference_n
L="tcleval([lubnis::schematic::size reference l])"
W="tcleval([lubnis::schematic::size reference wn])"
nf="tcleval([lubnis::schematic::size reference fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -280 0 0 {name=C_replica2
W="tcleval([lubnis::schematic::size replica2_capacitor w])"
L="tcleval([lubnis::schematic::size replica2_capacitor l])"
MF="tcleval([lubnis::schematic::size replica2_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
T {replica of inverter 1, cascoded} 80 -620 0 0 0.4 0.4 {}
T {replica of inverter 2} 520 -520 0 0 0.4 0.4 {}
T {reference} 1020 -520 0 0 0.4 0.4 {}
