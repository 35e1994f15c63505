v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -560 220 -530 {lab=vdd}
N 220 -500 260 -500 {lab=vdd}
N 220 -470 220 -450 {lab=source_p1}
N 220 -450 220 -430 {lab=source_p1}
N 220 -450 300 -450 {lab=source_p1}
N 220 -400 260 -400 {lab=source_p1}
N 220 -370 220 -340 {lab=tank}
N 220 -340 220 -310 {lab=tank}
N 220 -340 300 -340 {lab=tank}
N 220 -250 220 -230 {lab=source_n1}
N 220 -230 220 -210 {lab=source_n1}
N 220 -230 300 -230 {lab=source_n1}
N 220 -280 260 -280 {lab=vss}
N 220 -180 260 -180 {lab=vss}
N 220 -150 220 -120 {lab=vss}
N 180 -500 100 -500 {lab=gate1}
N 100 -500 100 -340 {lab=gate1}
N 100 -340 100 -180 {lab=gate1}
N 100 -180 180 -180 {lab=gate1}
N 60 -340 100 -340 {lab=gate1}
N 180 -400 140 -400 {lab=vcp}
N 180 -280 140 -280 {lab=vcn}
N 620 -460 620 -430 {lab=vdd}
N 620 -400 660 -400 {lab=vdd}
N 620 -370 620 -340 {lab=port}
N 620 -340 620 -310 {lab=port}
N 620 -340 700 -340 {lab=port}
N 620 -280 660 -280 {lab=vss}
N 620 -250 620 -220 {lab=vss}
N 580 -400 540 -400 {lab=gate2}
N 540 -400 540 -340 {lab=gate2}
N 540 -340 540 -280 {lab=gate2}
N 540 -280 580 -280 {lab=gate2}
N 500 -340 540 -340 {lab=gate2}
C {ipin.sym} -160 -560 0 0 {name=p_gate1 lab=gate1}
C {opin.sym} -160 -520 0 0 {name=p_tank lab=tank}
C {ipin.sym} -160 -480 0 0 {name=p_gate2 lab=gate2}
C {opin.sym} -160 -440 0 0 {name=p_port lab=port}
C {ipin.sym} -160 -400 0 0 {name=p_vcn lab=vcn}
C {ipin.sym} -160 -360 0 0 {name=p_vcp lab=vcp}
C {iopin.sym} -160 -320 0 0 {name=p_source_n1 lab=source_n1}
C {iopin.sym} -160 -280 0 0 {name=p_source_p1 lab=source_p1}
C {iopin.sym} -160 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -160 -200 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 220 -560 0 0 {name=l_vdd1 lab=vdd}
C {lab_pin.sym} 260 -500 0 1 {name=l_vdd_body1 lab=vdd}
C {lab_pin.sym} 300 -450 0 1 {name=l_source_p1 lab=source_p1}
C {lab_pin.sym} 260 -400 0 1 {name=l_source_p1_body lab=source_p1}
C {lab_pin.sym} 300 -340 0 1 {name=l_tank lab=tank}
C {lab_pin.sym} 300 -230 0 1 {name=l_source_n1 lab=source_n1}
C {lab_pin.sym} 260 -280 0 1 {name=l_vss_body_cascode1 lab=vss}
C {lab_pin.sym} 260 -180 0 1 {name=l_vss_body1 lab=vss}
C {lab_pin.sym} 220 -120 0 0 {name=l_vss1 lab=vss}
C {lab_pin.sym} 60 -340 0 0 {name=l_gate1 lab=gate1}
C {lab_pin.sym} 140 -400 0 0 {name=l_vcp lab=vcp}
C {lab_pin.sym} 140 -280 0 0 {name=l_vcn lab=vcn}
C {lab_pin.sym} 620 -460 0 0 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} 660 -400 0 1 {name=l_vdd_body2 lab=vdd}
C {lab_pin.sym} 700 -340 0 1 {name=l_port lab=port}
C {lab_pin.sym} 660 -280 0 1 {name=l_vss_body2 lab=vss}
C {lab_pin.sym} 620 -220 0 0 {name=l_vss2 lab=vss}
C {lab_pin.sym} 500 -340 0 0 {name=l_gate2 lab=gate2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=M_p1
L="tcleval([lubnis::schematic::size inverter1 l])"
W="tcleval([lubnis::schematic::size inverter1 wp])"
nf="tcleval([lubnis::schematic::size inverter1 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M_cp1
L="tcleval([lubnis::schematic::size cascode1 l])"
W="tcleval([lubnis::schematic::size cascode1 wp])"
nf="tcleval([lubnis::schematic::size cascode1 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -280 0 0 {name=M_cn1
L="tcleval([lubnis::schematic::size cascode1 l])"
W="tcleval([lubnis::schematic::size cascode1 wn])"
nf="tcleval([lubnis::schematic::size cascode1 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=M_n1
L="tcleval([lubnis::schematic::size inverter1 l])"
W="tcleval([lubnis::schematic::size inverter1 wn])"
nf="tcleval([lubnis::schematic::size inverter1 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M_p2
L="tcleval([lubnis::schematic::size inverter2 l])"
W="tcleval([lubnis::schematic::size inverter2 wp])"
nf="tcleval([lubnis::schematic::size inverter2 fingers_p])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -280 0 0 {name=M_n2
L="tcleval([lubnis::schematic::size inverter2 l])"
W="tcleval([lubnis::schematic::size inverter2 wn])"
nf="tcleval([lubnis::schematic::size inverter2 fingers_n])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
T {inverter 1, cascoded} 120 -620 0 0 0.4 0.4 {}
T {inverter 2} 540 -520 0 0 0.4 0.4 {}
