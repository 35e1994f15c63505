v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -350 100 -380 {lab=tank}
N 100 -380 200 -380 {lab=tank}
N 200 -380 300 -380 {lab=tank}
N 300 -380 300 -350 {lab=tank}
N 200 -380 200 -410 {lab=tank}
N 80 -320 40 -320 {lab=vss}
N 280 -320 240 -320 {lab=vss}
N 300 -290 300 -260 {lab=hold_switch}
N 300 -260 300 -230 {lab=hold_switch}
N 300 -260 340 -260 {lab=hold_switch}
N 300 -200 340 -200 {lab=vss}
N 260 -200 220 -200 {lab=vtune}
N 100 -290 100 -140 {lab=bref}
N 100 -140 200 -140 {lab=bref}
N 200 -140 300 -140 {lab=bref}
N 300 -140 300 -170 {lab=bref}
N 200 -140 200 -110 {lab=bref}
C {iopin.sym} -160 -560 0 0 {name=p_tank lab=tank}
C {ipin.sym} -160 -520 0 0 {name=p_bref lab=bref}
C {iopin.sym} -160 -480 0 0 {name=p_hold_switch lab=hold_switch}
C {ipin.sym} -160 -440 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -160 -400 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 200 -410 0 0 {name=l_tank1 lab=tank}
C {lab_pin.sym} 40 -320 0 0 {name=l_vss1 lab=vss}
C {lab_pin.sym} 240 -320 0 0 {name=l_vss2 lab=vss}
C {lab_pin.sym} 340 -260 0 1 {name=l_hold_switch1 lab=hold_switch}
C {lab_pin.sym} 340 -200 0 1 {name=l_vss3 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l_vtune1 lab=vtune}
C {lab_pin.sym} 200 -110 0 0 {name=l_bref1 lab=bref}
C {sky130_fd_pr/res_xhigh_po.sym} 100 -320 2 1 {name=R_hold_fixed
W="tcleval([lubnis::schematic::size hold_fixed w])"
L="tcleval([lubnis::schematic::size hold_fixed l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -320 2 1 {name=R_hold_switched
W="tcleval([lubnis::schematic::size hold_switched w])"
L="tcleval([lubnis::schematic::size hold_switched l])"
mult=1
model=res_xhigh_po
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -200 0 0 {name=M_hold_switch
L="tcleval([lubnis::schematic::size hold_switch l])"
W="tcleval([lubnis::schematic::size hold_switch w])"
nf="tcleval([lubnis::schematic::size hold_switch fingers])"
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
T {tank hold} 60 -480 0 0 0.4 0.4 {}
