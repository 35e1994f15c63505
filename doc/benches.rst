Benches
=======

The block is drawn in xschem as seven cells and a top cell, neg_inductor, whose sizes are read from design/neg_inductor.tcl when it is netlisted (`make schematic`). Three benches judge the specification's small-signal and DC rows on it, and the pair bench judges inverter_pair alone. signoff runs each bench once for each corner, and every bench loops over vtune inside its .control block.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - parts of the design point
     - pins
   * - inverter_pair
     - inverter1 with cascode1 (M_n1, M_cn1, M_cp1, M_p1), inverter2 (M_n2, M_p2)
     - gate1 tank gate2 port vcn vcp source_n1 source_p1 vdd vss
   * - bias_replica
     - replica1 with replica1_cascode, replica2 with replica2_capacitor, reference
     - bias1 bias2 bref vcn vcp replica_source_n1 replica_source_p1 vdd vss
   * - cascode_bias
     - vcn_resistor, vcn_diode, vcn_source_resistor, vcn_capacitor and the same for vcp
     - vcn vcn_source vcp vcp_source vdd vss
   * - tank_hold
     - hold_fixed, hold_switched, hold_switch
     - tank bref hold_switch vtune vss
   * - hpf_gate1
     - filter1_capacitor (bottom plate on gate1), filter1_resistor
     - port gate1 bias1 vss
   * - hpf_gate2
     - filter2_capacitor (bottom plate on gate2), filter2_resistor
     - tank gate2 bias2 vss
   * - varactor
     - varactor, tank_capacitor
     - tank vtune vdd vss
   * - neg_inductor
     - one instance of each cell above
     - port vtune vdd vss

Every net of the plan's net table is a net of the top cell (port, gate1, tank, gate2, bias1, bias2, bref, hold_switch, vcn, vcn_source, vcp, vcp_source, source_n1, source_p1, replica_source_n1, replica_source_p1), so each can be probed and pulsed as xdut.NET. The cells hold only kit devices. The netlisting refuses a design point that the cells do not draw: the plain form, degeneration, a decoupled bias1, or a capacitor whose bottom plate the design point puts on the other net.

tests/schematic.test netlists every cell headless and holds every device to the design point's model, nodes, sizes and count. It also flattens neg_inductor and compares it with the netlist that the model and `lubnis confirm` use (lib/lubnis/netlist.tcl), device by device and in an ngspice operating point at tt and ss_hot at both vtune ends. The largest node difference there is 0.1 µV.

Benches
-------

The port is driven from an ideal current source through the 1 µF fixture, and Z_in is v(port) over the current at the pin. A 50 Ω source would make the block oscillate (review R12). vtune is driven from an ideal source, and nothing but the fixture loads the port. The figures therefore rest on two conditions of use that the README's pin table states for vtune and port (a vtune that is stiff at RF, and no capacitance at the port beyond the block's own).

.. list-table::
   :header-rows: 1

   * - bench
     - judged figures
     - unjudged figures
   * - zin (benches/zin.spice)
     - flat_dev_pct, q_min, lneg_low_nh, lneg_high_nh
     - at each end: lneg, rneg (Re Z_in at 100 MHz), q_min, flat_dev
   * - tune (benches/tune.spice)
     - lneg_ratio over 13 points, vtune 0 to 3.3 V
     - lneg at each step
   * - supply (benches/supply.spice)
     - idd_ma, the greater end
     - at each end: idd, gate1 - bias1, gate2 - bias2, tank - bref, port - bias2 (mV), each inverter's current through its input PMOS
   * - pair (benches/pair.spice)
     - gm1_ms, gm2_ms, gain1, gain2, idd_ma
     - trip points, input capacitance at 100 MHz

zin sweeps 20 to 200 MHz in 1 MHz steps, so 20, 50, 100 and 200 MHz are sweep points. The nodal model reads R_neg as rneg does, and the decay row's load in the nodal model and in the pulse test of `lubnis confirm` takes R_pos as half of it. It is not the series R_neg of the paper's Fig. 2 network fitted to Z_in, which differs widely. With R_pos at half that fitted value, the pulse into bias1 decays more slowly than 200 ns. The supply bench reads the inverter currents from the devices of the schematic, which signoff renumbers in an extracted netlist, so those two figures must move to another probe when neg_inductor is laid out.

The pair bench biases the cascodes of inverter 1 from the block's own cascode_bias cell on a supply of its own, so its current is the pair's alone. Its trip-point search holds each output at its estimate and takes the input where the output current crosses zero, for the cascoded inverter 1 as for inverter 2.

The measurement code is tested on ideal reference networks whose answers are known by hand (tests/benches.test and tests/bench_pair.test): a negative series R-L for |L_neg|, R_neg and Q, networks whose L moves by a known amount at 200 MHz or at 20 MHz for flatness, Q least at either band edge, ends that differ in both orders, tuning laws that fall, rise or dip at an inner step, known currents and bias offsets, a network just past each limit and just inside it, and broken networks (missing file, wrong port count, a short that leaves no finite Z) that must fail the run.

Figures on the schematic
------------------------

`make benches-schematic` runs `signoff sim signoff/neg_inductor.toml BENCH --schematic --corner C` for each bench at tt, ff_cold and ss_hot. The table sets its figures beside the nodal model on the same netlist (`bin/lubnis model --nodal --linear --corner C`), the sizer's predictions with the layout allowance, and ngspice with the same allowance, both stored in the design point. All runs are of 2026-12-21 on the committed design point.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - schematic
     - model
     - model with allowance
     - ngspice with allowance
   * - tt
     - lneg_ratio
     - 2.107
     - 2.096
     - 2.063
     - 2.073
   * -
     - flat_dev_pct
     - 8.05
     - 7.50
     - 9.46
     - 10.09
   * -
     - q_min
     - 5.73
     - 5.50
     - 5.69
     - 5.94
   * -
     - lneg_low_nh / lneg_high_nh
     - 259.5 / 546.6
     - 247.2 / 517.2
     - 258.6 / 532.6
     - 271.4 / 562.7
   * -
     - R_neg at vtune 0 / 3.3 V (Ω)
     - -8.03 / -1.17
     - -8.92 / -4.27
     -
     -
   * -
     - idd_ma
     - 3.690
     - 3.752
     - 3.752
     - 3.690
   * - ff_cold
     - lneg_ratio
     - 2.224
     - 2.198
     - 2.165
     - 2.189
   * -
     - flat_dev_pct
     - 5.02
     - 4.58
     - 5.90
     - 6.44
   * -
     - q_min
     - 4.47
     - 4.35
     - 4.48
     - 4.62
   * -
     - lneg_low_nh / lneg_high_nh
     - 153.0 / 340.3
     - 143.9 / 315.7
     - 151.5 / 327.4
     - 161.1 / 352.7
   * -
     - R_neg at vtune 0 / 3.3 V (Ω)
     - -8.30 / -10.17
     - -8.44 / -11.22
     -
     -
   * -
     - idd_ma
     - 4.400
     - 4.510
     - 4.510
     - 4.400
   * - ss_hot
     - lneg_ratio
     - 1.995
     - 1.994
     - 1.961
     - 1.962
   * -
     - flat_dev_pct
     - 11.71
     - 11.09
     - 13.71
     - 14.39
   * -
     - q_min
     - 5.87
     - 6.49
     - 6.38
     - 5.81
   * -
     - lneg_low_nh / lneg_high_nh
     - 409.9 / 817.8
     - 394.5 / 785.3
     - 410.0 / 802.8
     - 426.0 / 835.7
   * -
     - R_neg at vtune 0 / 3.3 V (Ω)
     - -3.54 / +19.48
     - -5.63 / +13.67
     -
     -
   * -
     - idd_ma
     - 3.177
     - 3.209
     - 3.209
     - 3.177

Every binding row of these benches holds on the schematic at the three corners: the least tuning ratio is 1.995 (ss_hot), the greatest flatness 11.71 % (ss_hot), the least q_min 4.47 (ff_cold) and the greatest current 4.40 mA (ff_cold). The schematic carries no layout allowance, so these figures are not the sign-off. With the allowance the design point already misses flatness at ss, 85 °C, 3.0 V (doc/sizing.rst), and the rows are judged on the extracted netlist once neg_inductor is drawn. The stretch row q_band_stretch (q_min at least 5) is missed at ff_cold (4.47). The 30-sample mismatch spread of |L_neg| that signoff runs with the zin bench is 1.0 to 1.6 % (σ/μ) at the three corners, against 5 %.

The model reads flatness 0.4 to 0.6 points low and |L_neg| 3 to 6 % low against the schematic, as doc/sizing.rst found with the allowance. R_neg at vtune 3.3 V is small at tt and positive at ss_hot, where Re Z_in crosses zero near 100 MHz, so it is printed and not compared.

DC point
--------

.. list-table:: Supply bench at vtune 0 / 3.3 V (mV), against the model's DC point
   :header-rows: 1

   * - corner
     - gate1 - bias1
     - gate2 - bias2
     - tank - bref, schematic
     - tank - bref, model
     - port - bias2, schematic
     - port - bias2, model
   * - tt
     - 0.000 / 0.000
     - 0.000 / 0.000
     - -35.0 / -12.4
     - +33.4 / +12.4
     - 0.0 / 0.0
     - 0.0 / 0.0
   * - ff_cold
     - 0.000 / 0.000
     - 0.000 / 0.000
     - -104.2 / -33.6
     - +23.5 / +7.9
     - +5.4 / +5.4
     - 0.0 / 0.0
   * - ss_hot
     - 0.000 / 0.000
     - 0.000 / 0.000
     - +14.9 / +5.7
     - +42.5 / +15.8
     - -5.1 / -5.1
     - 0.0 / 0.0

The gates sit on their bias nets to within 1 µV. With a filter resistor taken out of the schematic, that gate moves 1.56 to 1.60 V off its bias at all three corners while the other gate stays on its own (tests/filter_open.test, review R9).

The tank sits 28 to 128 mV below where the model puts it, and the cause is the bias1 replica, not the hold. Inverter 1 alone trips at 1.5585 V at tt (pair bench), while the replica holds bias1 at 1.5605 V in the block's operating point (`lubnis confirm --benches op`), 2.0 mV higher. At ff_cold it is 3.0 mV higher and at ss_hot 0.9 mV. That voltage on inverter 1's g_m, against the hold and inverter 1's output conductance (about 90 µS together at vtune 0), gives 65, 115 and 24 mV, close to the 68, 128 and 28 mV seen. The replica is 1.44 times inverter 1, with 11.23 µm fingers against 7.8 µm, and the model's tables scale with width alone, so they cannot tell the two apart. The port sits 5 mV off bias2 at ff_cold and ss_hot in the same way (0.2 mV between replica2 and inverter 2's own trip point at ss_hot, times inverter 2's gain of 21). replica2 has inverter 2's finger width but one finger against two.

The sizer's 3.5 sigma tank-low case at ff_cold therefore starts about 130 mV lower in ngspice than in the model. The 200-sample ngspice mismatch run of doc/sizing.rst includes this offset and had no miss, with the least q_min 3.49. A bias1 replica drawn with inverter 1's own finger width would remove it.

Inverter pair
-------------

Each inverter's g_m is held at 0.8 times the design point's own prediction at each corner. The prediction is the `INVERTERS` section of `bin/lubnis model --nodal --corner C`, which takes the input devices' g_m at the block's DC point through the cascode for inverter 1, and tests/pair_rows.test holds every bound of signoff/neg_inductor.toml to it. Gain is held at 0.8 times the least prediction of the three corners and the pair current at 1.2 times the greatest.

.. list-table:: Pair bench on the schematic / in `signoff run`, against the model
   :header-rows: 1

   * - corner
     - g_m 1 (mS)
     - model
     - bound
     - g_m 2 (mS)
     - model
     - bound
     - gain 1 / 2
     - current (mA)
   * - tt
     - 2.857 / 2.926
     - 2.924
     - 2.339
     - 3.300 / 3.351
     - 3.413
     - 2.730
     - 53.9 / 22.2
     - 1.733
   * - ff_cold
     - 3.758 / 3.862
     - 3.887
     - 3.109
     - 4.034 / 4.108
     - 4.210
     - 3.368
     - 70.3 / 24.4
     - 2.059
   * - ss_hot
     - 2.246 / 2.293
     - 2.286
     - 1.828
     - 2.795 / 2.831
     - 2.869
     - 2.295
     - 44.7 / 20.9
     - 1.497

The `signoff run` figures are those of the extracted inverter_pair with the schematic of cascode_bias. The model's g_m is within 4 % of both, and its gains (51.7 / 21.8 at tt, 67.1 / 24.0 at ff_cold, 43.4 / 20.5 at ss_hot) within 5 % of the schematic's. tests/pair_rows.test runs the pair bench on the schematic in ngspice at the three corners and holds g_m, gain and current of the model to it within 6 %. Gain and current are from the schematic runs, and the bounds are gain 1 at least 34.7, gain 2 at least 16.3 and the current at most 2.531 mA.

With nfet_narrowed_inverter1 planted, g_m 1 at tt falls from 2.926 to 2.042 mS, and with nfet_narrowed_inverter2 g_m 2 falls from 3.351 to 1.986 mS (`signoff run`, faults). On the block's schematic the narrowed NMOS drives its output to a rail: the tank 1.44 to 1.52 V above bref, or the port 1.53 to 1.58 V above bias2. q_min then falls to 0.51 to 0.98 (inverter 1) and 0.34 to 0.47 (inverter 2) and flatness rises to 24 to 515 % at the three corners (`signoff sim ... zin --schematic` with each patch applied). The q_band catch waits for the drawn block, because signoff judges q_band on its extracted netlist.
