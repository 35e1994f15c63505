v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -460 140 -460 {lab=gate1}
N 420 -460 460 -460 {lab=tank}
N 180 -420 140 -420 {lab=gate2}
N 420 -420 460 -420 {lab=port}
N 180 -380 140 -380 {lab=vcn}
N 180 -340 140 -340 {lab=vcp}
N 420 -380 460 -380 {lab=source_n1}
N 420 -340 460 -340 {lab=source_p1}
N 300 -540 300 -570 {lab=vdd}
N 300 -260 300 -230 {lab=vss}
N 990 -480 1030 -480 {lab=bias1}
N 990 -440 1030 -440 {lab=bias2}
N 990 -400 1030 -400 {lab=bref}
N 710 -420 670 -420 {lab=vcn}
N 710 -380 670 -380 {lab=vcp}
N 990 -360 1030 -360 {lab=replica_source_n1}
N 990 -320 1030 -320 {lab=replica_source_p1}
N 850 -540 850 -570 {lab=vdd}
N 850 -260 850 -230 {lab=vss}
N 1540 -460 1580 -460 {lab=vcn}
N 1540 -420 1580 -420 {lab=vcn_source}
N 1540 -380 1580 -380 {lab=vcp}
N 1540 -340 1580 -340 {lab=vcp_source}
N 1400 -540 1400 -570 {lab=vdd}
N 1400 -260 1400 -230 {lab=vss}
N 420 80 460 80 {lab=tank}
N 180 80 140 80 {lab=bref}
N 420 120 460 120 {lab=hold_switch}
N 180 120 140 120 {lab=vtune}
N 300 240 300 270 {lab=vss}
N 730 80 690 80 {lab=port}
N 970 80 1010 80 {lab=gate1}
N 730 120 690 120 {lab=bias1}
N 850 240 850 270 {lab=vss}
N 1280 80 1240 80 {lab=tank}
N 1520 80 1560 80 {lab=gate2}
N 1280 120 1240 120 {lab=bias2}
N 1400 240 1400 270 {lab=vss}
N 2070 80 2110 80 {lab=tank}
N 1830 80 1790 80 {lab=vtune}
N 1950 -40 1950 -70 {lab=vdd}
N 1950 240 1950 270 {lab=vss}
C {iopin.sym} -160 -560 0 0 {name=p_port lab=port}
C {ipin.sym} -160 -520 0 0 {name=p_vtune lab=vtune}
C {iopin.sym} -160 -480 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -160 -440 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 140 -460 0 0 {name=l_gate11 lab=gate1}
C {lab_pin.sym} 460 -460 0 1 {name=l_tank1 lab=tank}
C {lab_pin.sym} 140 -420 0 0 {name=l_gate21 lab=gate2}
C {lab_pin.sym} 460 -420 0 1 {name=l_port1 lab=port}
C {lab_pin.sym} 140 -380 0 0 {name=l_vcn1 lab=vcn}
C {lab_pin.sym} 140 -340 0 0 {name=l_vcp1 lab=vcp}
C {lab_pin.sym} 460 -380 0 1 {name=l_source_n11 lab=source_n1}
C {lab_pin.sym} 460 -340 0 1 {name=l_source_p11 lab=source_p1}
C {lab_pin.sym} 300 -570 0 0 {name=l_vdd1 lab=vdd}
C {lab_pin.sym} 300 -230 0 0 {name=l_vss1 lab=vss}
C {lab_pin.sym} 1030 -480 0 1 {name=l_bias11 lab=bias1}
C {lab_pin.sym} 1030 -440 0 1 {name=l_bias21 lab=bias2}
C {lab_pin.sym} 1030 -400 0 1 {name=l_bref1 lab=bref}
C {lab_pin.sym} 670 -420 0 0 {name=l_vcn2 lab=vcn}
C {lab_pin.sym} 670 -380 0 0 {name=l_vcp2 lab=vcp}
C {lab_pin.sym} 1030 -360 0 1 {name=l_replica_source_n11 lab=replica_source_n1}
C {lab_pin.sym} 1030 -320 0 1 {name=l_replica_source_p11 lab=replica_source_p1}
C {lab_pin.sym} 850 -570 0 0 {name=l_vdd2 lab=vdd}
C {lab_pin.sym} 850 -230 0 0 {name=l_vss2 lab=vss}
C {lab_pin.sym} 1580 -460 0 1 {name=l_vcn3 lab=vcn}
C {lab_pin.sym} 1580 -420 0 1 {name=l_vcn_source1 lab=vcn_source}
C {lab_pin.sym} 1580 -380 0 1 {name=l_vcp3 lab=vcp}
C {lab_pin.sym} 1580 -340 0 1 {name=l_vcp_source1 lab=vcp_source}
C {lab_pin.sym} 1400 -570 0 0 {name=l_vdd3 lab=vdd}
C {lab_pin.sym} 1400 -230 0 0 {name=l_vss3 lab=vss}
C {lab_pin.sym} 460 80 0 1 {name=l_tank2 lab=tank}
C {lab_pin.sym} 140 80 0 0 {name=l_bref2 lab=bref}
C {lab_pin.sym} 460 120 0 1 {name=l_hold_switch1 lab=hold_switch}
C {lab_pin.sym} 140 120 0 0 {name=l_vtune1 lab=vtune}
C {lab_pin.sym} 300 270 0 0 {name=l_vss4 lab=vss}
C {lab_pin.sym} 690 80 0 0 {name=l_port2 lab=port}
C {lab_pin.sym} 1010 80 0 1 {name=l_gate12 lab=gate1}
C {lab_pin.sym} 690 120 0 0 {name=l_bias12 lab=bias1}
C {lab_pin.sym} 850 270 0 0 {name=l_vss5 lab=vss}
C {lab_pin.sym} 1240 80 0 0 {name=l_tank3 lab=tank}
C {lab_pin.sym} 1560 80 0 1 {name=l_gate22 lab=gate2}
C {lab_pin.sym} 1240 120 0 0 {name=l_bias22 lab=bias2}
C {lab_pin.sym} 1400 270 0 0 {name=l_vss6 lab=vss}
C {lab_pin.sym} 2110 80 0 1 {name=l_tank4 lab=tank}
C {lab_pin.sym} 1790 80 0 0 {name=l_vtune2 lab=vtune}
C {lab_pin.sym} 1950 -70 0 0 {name=l_vdd4 lab=vdd}
C {lab_pin.sym} 1950 270 0 0 {name=l_vss7 lab=vss}
C {inverter_pair.sym} 300 -400 0 0 {name=x_pair}
C {bias_replica.sym} 850 -400 0 0 {name=x_replica}
C {cascode_bias.sym} 1400 -400 0 0 {name=x_cascode_bias}
C {tank_hold.sym} 300 100 0 0 {name=x_hold}
C {hpf_gate1.sym} 850 100 0 0 {name=x_filter1}
C {hpf_gate2.sym} 1400 100 0 0 {name=x_filter2}
C {varactor.sym} 1950 100 0 0 {name=x_varactor}
