v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -490 200 -520 {lab=vdd}
N 180 -460 140 -460 {lab=vss}
N 200 -430 200 -400 {lab=vcn}
N 200 -400 200 -370 {lab=vcn}
N 160 -340 120 -340 {lab=vcn}
N 120 -340 120 -400 {lab=vcn}
N 120 -400 200 -400 {lab=vcn}
N 200 -400 440 -400 {lab=vcn}
N 440 -400 440 -370 {lab=vcn}
N 440 -400 480 -400 {lab=vcn}
N 440 -310 440 -280 {lab=vss}
N 200 -340 240 -340 {lab=vss}
N 200 -310 200 -280 {lab=vcn_source}
N 200 -280 200 -250 {lab=vcn_source}
N 200 -280 240 -280 {lab=vcn_source}
N 200 -190 200 -160 {lab=vss}
N 180 -220 140 -220 {lab=vss}
N 700 -490 700 -520 {lab=vdd}
N 680 -460 640 -460 {lab=vss}
N 700 -430 700 -400 {lab=vcp_source}
N 700 -400 700 -370 {lab=vcp_source}
N 700 -400 740 -400 {lab=vcp_source}
N 700 -340 740 -340 {lab=vdd}
N 700 -310 700 -280 {lab=vcp}
N 700 -280 700 -250 {lab=vcp}
N 660 -340 620 -340 {lab=vcp}
N 620 -340 620 -280 {lab=vcp}
N 620 -280 700 -280 {lab=vcp}
N 700 -280 940 -280 {lab=vcp}
N 940 -280 940 -250 {lab=vcp}
N 940 -280 980 -280 {lab=vcp}
N 940 -190 940 -160 {lab=vdd}
N 700 -190 700 -160 {lab=vss}
N 680 -220 640 -220 {lab=vss}
C {opin.sym} -160 -560 0 0 {name=p_vcn lab=vcn}
C {iopin.sym} -160 -520 0 0 {name=p_vcn_source lab=vcn_source}
C {opin.sym} -160 -480 0 0 {name=p_vcp lab=vcp}
C {iopin.sym} -160 -440 0 0 {name=p_vcp_source lab=vcp_source}
C {iopin.sym} -160 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -160 -360 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 200 -520 0 0 {name=l_vdd1 lab=vdd}
C {lab_pin.sym} 140 -460 0 0 {name=l_vss1 lab=vss}
C {lab_pin.sym} 480 -400 0 1 {name=l_vcn1 lab=vcn}
C {lab_pin.sym} 440 -280 0 0 {name=l_vss2 lab=vss}
C {lab_pin.sym} 240 -340 0 1 {name=l_vss3 lab=vss}
C {lab_pin.sym} 240 -280 0 1 {name=l_vcn_source1 lab=vcn_source}
C {lab_pin.sym} 200 -160 0 0 {name=l_vss4 lab=vss}
C {lab_pin.sym} 140 -220 0 0 {name=l_vss5 lab=vss}
C {lab_pin.sym} 700 -520 0 0 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} 640 -460 0 0 {name=l_vss6 lab=vss}
C {lab_pin.sym} 740 -400 0 1 {name=l_vcp_source1 lab=vcp_source}
C {lab_pin.sym} 740 -340 0 1 {name=l_vdd3 lab=vdd}
C {lab_pin.sym} 980 -280 0 1 {name=l_vcp1 lab=vcp}
C {lab_pin.sym} 940 -160 0 0 {name=l_vdd4 lab=vdd}
C {lab_pin.sym} 700 -160 0 0 {name=l_vss7 lab=vss}
C {lab_pin.sym} 640 -220 0 0 {name=l_vss8 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -460 2 1 {name=R_vcn
W="tcleval([lubnis::schematic::size vcn_resistor w])"
L="tcleval([lubnis::schematic::size vcn_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -340 0 0 {name=M_vcn_diode
L="tcleval([lubnis::schematic::size vcn_diode l])"
W="tcleval([lubnis::schematic::size vcn_diode w])"
nf="tcleval([lubnis::schematic::size vcn_diode fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -340 0 0 {name=C_vcn
W="tcleval([lubnis::schematic::size vcn_capacitor w])"
L="tcleval([lubnis::schematic::size vcn_capacitor l])"
MF="tcleval([lubnis::schematic::size vcn_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -220 2 1 {name=R_vcn_source
W="tcleval([lubnis::schematic::size vcn_source_resistor w])"
L="tcleval([lubnis::schematic::size vcn_source_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -460 2 1 {name=R_vcp_source
W="tcleval([lubnis::schematic::size vcp_source_resistor w])"
L="tcleval([lubnis::schematic::size vcp_source_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -340 0 0 {name=M_vcp_diode
L="tcleval([lubnis::schematic::size vcp_diode l])"
W="tcleval([lubnis::schematic::size vcp_diode w])"
nf="tcleval([lubnis::schematic::size vcp_diode fingers])"
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -220 0 0 {name=C_vcp
W="tcleval([lubnis::schematic::size vcp_capacitor w])"
L="tcleval([lubnis::schematic::size vcp_capacitor l])"
MF="tcleval([lubnis::schematic::size vcp_capacitor count])"
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 700 -220 2 1 {name=R_vcp
W="tcleval([lubnis::schematic::size vcp_resistor w])"
L="tcleval([lubnis::schematic::size vcp_resistor l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
T {vcn bias} 120 -580 0 0 0.4 0.4 {}
T {vcp bias} 620 -580 0 0 0.4 0.4 {}
