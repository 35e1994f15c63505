v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -290 220 -260 {lab=tank}
N 220 -260 220 -230 {lab=tank}
N 220 -260 320 -260 {lab=tank}
N 180 -320 180 -260 {lab=gate1}
N 180 -260 180 -200 {lab=gate1}
N 120 -260 180 -260 {lab=gate1}
N 220 -380 220 -350 {lab=vdd}
N 220 -320 260 -320 {lab=vdd}
N 220 -170 220 -140 {lab=vss}
N 220 -200 260 -200 {lab=vss}
N 620 -290 620 -260 {lab=port}
N 620 -260 620 -230 {lab=port}
N 620 -260 720 -260 {lab=port}
N 580 -320 580 -260 {lab=gate2}
N 580 -260 580 -200 {lab=gate2}
N 520 -260 580 -260 {lab=gate2}
N 620 -380 620 -350 {lab=vdd}
N 620 -320 660 -320 {lab=vdd}
N 620 -170 620 -140 {lab=vss}
N 620 -200 660 -200 {lab=vss}
C {ipin.sym} 120 -260 0 0 {name=p_gate1 lab=gate1}
C {opin.sym} 320 -260 0 0 {name=p_tank lab=tank}
C {ipin.sym} 520 -260 0 0 {name=p_gate2 lab=gate2}
C {opin.sym} 720 -260 0 0 {name=p_port lab=port}
C {iopin.sym} 120 -420 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 120 -100 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 220 -380 0 0 {name=l_vdd_source1 lab=vdd}
C {lab_pin.sym} 260 -320 0 1 {name=l_vdd_body1 lab=vdd}
C {lab_pin.sym} 220 -140 0 0 {name=l_vss_source1 lab=vss}
C {lab_pin.sym} 260 -200 0 1 {name=l_vss_body1 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -320 0 0 {name=M_p1
L="tcleval([lubnis::schematic::size inverter1 l])"
W="tcleval([lubnis::schematic::size inverter1 wp])"
nf="tcleval([lubnis::schematic::size inverter1 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=M_n1
L="tcleval([lubnis::schematic::size inverter1 l])"
W="tcleval([lubnis::schematic::size inverter1 wn])"
nf="tcleval([lubnis::schematic::size inverter1 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -380 0 0 {name=l_vdd_source2 lab=vdd}
C {lab_pin.sym} 660 -320 0 1 {name=l_vdd_body2 lab=vdd}
C {lab_pin.sym} 620 -140 0 0 {name=l_vss_source2 lab=vss}
C {lab_pin.sym} 660 -200 0 1 {name=l_vss_body2 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -320 0 0 {name=M_p2
L="tcleval([lubnis::schematic::size inverter2 l])"
W="tcleval([lubnis::schematic::size inverter2 wp])"
nf="tcleval([lubnis::schematic::size inverter2 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=M_n2
L="tcleval([lubnis::schematic::size inverter2 l])"
W="tcleval([lubnis::schematic::size inverter2 wn])"
nf="tcleval([lubnis::schematic::size inverter2 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
