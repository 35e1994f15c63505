Nodal model of the ring
=======================

The nodal model predicts every figure of a design point from the tables, fast enough for the sizer to search on, and is checked against ngspice on the same transistor netlist. It lives in lib/lubnis/nodal.tcl, apart from the paper model. `lubnis model --nodal` evaluates a design point at one condition, or with `--conditions` at many of them on worker processes, which is the entry that the sizer calls.

The model reads the block from the SPICE subckt that lib/lubnis/netlist.tcl writes for the design point, the same text that ngspice runs, so both see one topology. Each kit instance becomes elements of a small-signal list at its solved DC point:

.. list-table::
   :header-rows: 1

   * - kit device
     - elements
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - g_m (gate to source), g_ds, g_mb (body to source), C_gs, C_gd, C_gb = C_gg - C_gs - C_gd, C_db, C_sb, from the tables at the device's V_GS, V_DS, V_SB and L, times its width
   * - pfet_g5v0d10v5 with drain and source joined (the varactor)
     - C from the tank to an inner node and R from there to vtune, from the varactor table at V(tank) - V(vtune) and V(vdd) - V(vtune)
   * - res_xhigh_po
     - its small-signal conductance at the DC bias and its two parasitic capacitors to vss, from the kit's subckt (lib/lubnis/passives.tcl)
   * - cap_mim_m3_1
     - its capacitance from the kit's subckt, which has no bottom-plate parasitic

vdd, vss and vtune are small-signal ground. `lubnis model --nodal` writes the element list of each vtune end to build/model/CORNER/elements_vtuneV.txt.

Two forms
---------

Both forms are the same element mapping applied to a different netlist. The design point names its form (`form tank_hold` or `form plain`).

.. list-table:: Tank-hold form (the studied point, design/neg_inductor.tcl)
   :header-rows: 1

   * - part
     - devices (drain gate source bulk)
   * - inverter1, cascode1
     - NMOS source_n1 gate1 vss vss and tank vcn source_n1 vss, PMOS source_p1 gate1 vdd vdd and tank vcp source_p1 source_p1
   * - inverter2
     - NMOS port gate2 vss vss, PMOS port gate2 vdd vdd
   * - replica1, replica1_cascode
     - inverter 1 at half width, output and input at bias1, sources replica_source_n1 and replica_source_p1
   * - replica2, replica2_capacitor
     - NMOS and PMOS diode-connected at bias2, 5 pF MIM to vss
   * - reference
     - NMOS and PMOS diode-connected at bref
   * - hold_fixed, hold_switched, hold_switch
     - 40 kΩ from tank to bref, 20 kΩ from tank to hold_switch, NMOS hold_switch vtune bref vss
   * - filter1, filter2
     - 1.2 pF from port to gate1 and 100 kΩ from gate1 to bias1, 0.6 pF from tank to gate2 and 50 kΩ from gate2 to bias2
   * - varactor, tank_capacitor
     - PMOS vtune tank vtune vdd (20/4.1 µm, eight fingers), 1.6 pF from tank to vss
   * - vcn and vcp branches
     - 18 kΩ from vdd to vcn, diode NMOS vcn vcn vcn_source vss, 14 kΩ to vss, 0.3 pF to vss, and the mirror image for vcp with its diode's bulk at vdd and its capacitor to vdd

The plain form keeps inverter1 without cascodes (output at tank), replica1 as a plain diode-connected inverter at bias1, replica2, the filters and the tank. It has no hold, reference or cascode bias, so inverter 1 alone sets the tank's DC. Either form takes optional source degeneration (degeneration1, degeneration2) with res_xhigh_po in each input device's source, and the replicas and the reference carry the same resistors lengthened by the width ratio.

Resistors and capacitors are drawn sizes in the design point. The studied point's values come out at tt, 27 °C as 100.5, 50.2, 40.2 and 20.1 kΩ (0.35 µm wide) and 18.1 and 14.1 kΩ (0.69 µm), and 1.196, 0.602, 1.596, 5.000 and 0.300 pF.

DC point
--------

Every node but the rails is solved by Newton's method on Kirchhoff's current law. A transistor's current is the table's I_D per µm at its V_GS, V_DS, V_SB and L, times its width, with source and drain swapped when V_DS turns negative, and its part of the Jacobian is the slope of the same interpolation in each voltage (nodal-9.1 holds it against differences). A resistor follows the kit's subckt, heads, body, voltage and substrate terms included, with the subckt's parameters evaluated once for each drawn size and condition. Each node has 1e-12 S to ground, as ngspice adds, and a Newton step moves no node by more than 0.1 V. The first point of the tuning sweep takes 20 to 27 steps from vdd/2 on every node, and each further point starts from the one before and takes 1 to 4. The model prints every node at both vtune ends and each transistor's current, V_GS, V_DS, V_SB, V_DSAT and saturation margin (V_DS - V_DSAT). The tables cover V_SB from 0 to 2 V, because the hold switch's source sits at bref, 1.55 V above its bulk.

At tt the smallest margins are inverter 1's input PMOS (0.26 V) and NMOS (0.33 V). The hold switch is off at vtune 0 and conducts at 3.3 V with a few millivolts across it.

Figures
-------

- Z_in(jω) at 40 points a decade from 20 to 200 MHz plus 50, 100 and 200 MHz comes from the state of the unloaded block, balanced and brought to Hessenberg form once for each vtune end, so that each frequency is one Hessenberg solve. A single frequency (the tuning points) is a complex Gaussian elimination of (G + jωC) v = i at the port. The two agree to 1e-10 (matrix-9.1 and the committed report). |L_neg|, R_neg, flat_dev_pct and q_min follow the benches' definitions, at vtune 0 and 3.3 V.
- The tuning ratio takes |L_neg| at 100 MHz at 13 vtune points (12 steps), each with its own DC point.
- The poles are the eigenvalues of the state matrix with the pulse bench's load attached (the 1 µF fixture, then L_pos = |L_neg|/2 in series with R_pos = |R_neg|/2 to ground). Nodes without capacitance are eliminated first. lib/lubnis/matrix.tcl balances the matrix, reduces it to Hessenberg form and runs the Francis double-shift QR iteration, and refines every eigenvalue below 1e-3 of the largest entry by inverse iteration. The fixture's pole near -230 1/s sits beside the fastest near -1.4e12 1/s. `make model-crosscheck` hands the same G and C to checks/eigen_numpy.py, which eliminates and computes the eigenvalues with numpy on its own, and CI runs it at the three corners and both ends. The largest difference there is below 6e-8 relative.
- Decay: a charge of 100 fC into a net starts the modes (the eigenvectors, by inverse iteration on the Hessenberg form). The port's response is the sum of each mode's amplitude times its exponential, and decay_ns is the last time within 1 µs at which it exceeds 1 % of its own peak (1000 when it still does at 1 µs). The time step follows the fastest mode that is still large. Stepping stops once the envelope, the sum of every mode's magnitude times its exponential, falls below 1 % of the peak so far, because no later sample can then exceed that or the peak. The envelope only bounds where stepping may stop, and it is used only when every mode decays. The last crossing is bisected between the last sample above 1 % and the next one to a resolution of 1e-6 ns. A mode is left out of the sum once it falls below 1e-18 of the sum of the magnitudes. nodal-2.10 to nodal-2.12 hold a crossing just before and just after a sample, two modes in either order and a tail that outlasts the window.
- Where the kick at a net exceeds 50 mV, the net's decay comes from the pulse test of the transistor netlist instead (lib/lubnis/confirm.tcl, 1 mA for 0.1 ns). Each vtune end is one ngspice run with one pulse-free reference that every net of that end shares. `--window NS` ends the transients earlier (the sizer will use 250 ns, and a net still above 1 % there reads 1000), and `--stop NS` ends a run at the first net whose decay exceeds it, leaving the later nets of that end not run (confirm-4.4 to confirm-4.7, nodal-3.8). At tt the full run with a 250 ns window and a 200 ns stop takes 14 s on two ngspice jobs and gives the 50.1 ns of the 1 µs run. On the studied point only bias2, behind its 5 pF, stays under 50 mV. Every net of the net table is pulsed, so the relaxation of every decoupled and bias node is a figure the sizer can hold.

At the studied point the model gives (`make model`, full run, transient path where the kick exceeds 50 mV):

.. list-table::
   :header-rows: 1

   * - corner
     - |L_neg| 0 V / 3.3 V (nH)
     - R_neg 0 V / 3.3 V (Ω)
     - flat_dev_pct
     - q_min
     - tuning ratio
     - current (mA)
     - decay (ns), worst net
   * - tt
     - 243.5 / 401.7
     - -9.41 / -4.57
     - 5.91
     - 4.68
     - 1.652
     - 2.88
     - 50.1, vcp_source at 0 V
   * - ff_cold
     - 145.1 / 250.3
     - -10.19 / -11.02
     - 11.37
     - 3.47
     - 1.727
     - 3.46
     - 118.2, replica_source_n1 at 0 V
   * - ss_hot
     - 384.2 / 607.2
     - -4.31 / +10.39
     - 8.77
     - 5.72
     - 1.582
     - 2.46
     - 65.3, vcp_source at 3.3 V

Every binding row that the model covers passes at the three corners. The thinnest margins are q_min at ff_cold (3.47 against 3) and the tuning ratio at ss_hot (1.58 against 1.5). The slowest pole other than the fixture's is real, 121 to 186 ns, and its residue at the port is small, so no net takes longer than 120 ns.

Confirmation
------------

`make confirmation` runs the model at the three corners, then `lubnis confirm`, which writes the studied point as a netlist of kit devices and runs the operating point, zin, the 13 tune points and the pulse test at every net and both ends in ngspice, one process a corner (about 180 s). `lubnis confirmation` prints the two side by side into build/confirm/confirmation.txt. The expected agreement is 20 % on |L_neg| and q_min, 30 % on decay, 10 mV on node voltages (20 mV at the cascode sources) and 5 % or 1 µA on currents.

.. list-table:: Predicted against simulated (`make confirmation`)
   :header-rows: 1

   * - figure
     - tt
     - ff_cold
     - ss_hot
   * - |L_neg| at 0 V (nH)
     - 243.5 / 257.3 (-5.4 %)
     - 145.1 / 155.8 (-6.9 %)
     - 384.2 / 401.0 (-4.2 %)
   * - |L_neg| at 3.3 V (nH)
     - 401.7 / 424.8 (-5.4 %)
     - 250.3 / 268.9 (-6.9 %)
     - 607.2 / 634.3 (-4.3 %)
   * - flat_dev_pct
     - 5.91 / 6.42 (-7.9 %)
     - 11.37 / 11.01 (+3.3 %)
     - 8.77 / 9.37 (-6.5 %)
   * - q_min
     - 4.68 / 4.84 (-3.3 %)
     - 3.47 / 3.56 (-2.4 %)
     - 5.72 / 5.23 (+9.3 %)
   * - tuning ratio
     - 1.652 / 1.651
     - 1.727 / 1.725
     - 1.582 / 1.582
   * - current (mA)
     - 2.88 / 2.84 (+1.4 %)
     - 3.46 / 3.40 (+1.8 %)
     - 2.46 / 2.43 (+1.2 %)
   * - decay (ns)
     - 50.1 / 50.1
     - 118.2 / 118.2
     - 65.3 / 65.3
   * - largest node difference (mV), tank and hold_switch apart
     - 4.2
     - 3.2
     - 8.0
   * - largest cascode-source difference (mV)
     - 2.4
     - 3.9
     - 2.2
   * - largest current difference, the reference and hold switch apart
     - 1.5 %
     - 1.9 %
     - 1.3 %

The decay of a net on the transient path is the pulse test of the same netlist, so it agrees with the simulated figure by construction. The model's own linear prediction stands beside it below, as linear / simulated in ns at the vtune end with the longer simulated decay, with that end and the linear kick at the net.

.. list-table:: Decay per net (`make confirmation`)
   :header-rows: 1

   * - net
     - tt
     - ff_cold
     - ss_hot
   * - port
     - 2.0 / 2.1 (3.3 V, 1287 mV)
     - 1.6 / 2.0 (3.3 V, 1283 mV)
     - 1.9 / 2.5 (0 V, 1293 mV)
   * - gate1
     - 14.9 / 11.2 (3.3 V, 1241 mV)
     - 22.5 / 11.8 (3.3 V, 1229 mV)
     - 22.4 / 19.8 (3.3 V, 1253 mV)
   * - tank
     - 11.3 / 11.9 (3.3 V, 59 mV)
     - 6.9 / 8.4 (3.3 V, 67 mV)
     - 13.2 / 12.6 (3.3 V, 53 mV)
   * - gate2
     - 9.2 / 8.7 (3.3 V, 199 mV)
     - 2.8 / 2.8 (3.3 V, 222 mV)
     - 7.8 / 7.8 (0 V, 180 mV)
   * - bias1
     - 31.4 / 29.9 (0 V, 2065 mV)
     - 31.5 / 112.6 (0 V, 2050 mV)
     - 27.1 / 34.6 (3.3 V, 2078 mV)
   * - bias2
     - 33.0 / 34.0 (3.3 V, 20 mV)
     - 27.0 / 27.7 (0 V, 22 mV)
     - 42.7 / 44.8 (3.3 V, 18 mV)
   * - bref
     - 11.5 / 12.3 (3.3 V, 8275 mV)
     - 7.1 / 8.7 (3.3 V, 8278 mV)
     - 13.5 / 13.3 (3.3 V, 8276 mV)
   * - hold_switch
     - 11.4 / 12.2 (3.3 V, 31011 mV)
     - 7.1 / 8.2 (3.3 V, 31001 mV)
     - 13.4 / 12.7 (3.3 V, 31023 mV)
   * - vcn
     - 52.8 / 50.0 (0 V, 277 mV)
     - 53.2 / 52.9 (0 V, 310 mV)
     - 54.0 / 65.1 (3.3 V, 249 mV)
   * - vcn_source
     - 53.1 / 49.0 (0 V, 1410 mV)
     - 53.4 / 51.4 (0 V, 1431 mV)
     - 54.2 / 64.7 (3.3 V, 1395 mV)
   * - vcp
     - 54.3 / 49.6 (0 V, 250 mV)
     - 54.3 / 52.3 (0 V, 277 mV)
     - 55.5 / 64.9 (3.3 V, 226 mV)
   * - vcp_source
     - 54.9 / 50.1 (0 V, 798 mV)
     - 54.9 / 52.9 (0 V, 811 mV)
     - 55.9 / 65.3 (3.3 V, 787 mV)
   * - source_n1
     - 8.5 / 11.4 (3.3 V, 2639 mV)
     - 4.0 / 7.6 (3.3 V, 2721 mV)
     - 8.7 / 11.2 (3.3 V, 2562 mV)
   * - source_p1
     - 10.8 / 11.6 (3.3 V, 1155 mV)
     - 6.1 / 7.3 (3.3 V, 1171 mV)
     - 12.4 / 11.4 (3.3 V, 1142 mV)
   * - replica_source_n1
     - 28.2 / 30.9 (0 V, 5165 mV)
     - 29.1 / 118.2 (0 V, 5308 mV)
     - 25.8 / 36.1 (3.3 V, 5028 mV)
   * - replica_source_p1
     - 20.2 / 30.4 (0 V, 2267 mV)
     - 21.9 / 99.9 (0 V, 2269 mV)
     - 19.4 / 35.6 (3.3 V, 2267 mV)

Where the model misses
----------------------

These figures fall outside the expected agreement. Each stays in as a listed miss (tests/nodal.test, nodal-5, lists them by name, so a new miss or a mended one fails the test).

- The tank's DC at ff_cold (-16 mV at vtune 0, -11 mV at 3.3 V), at ss_hot (+11 mV) and at ss, -40 °C, 3.0 V (+20 mV), and hold_switch with it at vtune 0. The tank rests where inverter 1's current meets the hold's conductance (58 µS at vtune 0), so 1 µA of offset current moves it by 17 mV. In the operating point inverter 1's NMOS carries 0.02 % (tt), -0.14 % (ff_cold) and +0.16 % (ss_hot) more than twice its one-finger replica's, about 1.3 µA at ff_cold, while the per-µm tables make the two equal. Mismatch moves the tank by 149 mV sigma (plan, Feasibility studies), so this error is small beside it.
- bref's current at ss_hot (+6 to +7 %) and at ss, -40 °C (+6 to +8 %). The reference's fingers are 1.625 and 4.125 µm wide, a quarter of the tables' 6.5 and 16.5 µm, and the tables carry no narrow-width effect. bref itself is within 8 mV.
- The linear decay of 15 of the 96 net, end and corner cases, every one after a kick of 0.2 to 5 V: gate1 (+33 to +179 %), gate2 (-33 % at ff_cold, +113 % at ss_hot), bias1, replica_source_n1 and replica_source_p1 at ff_cold (-72 %, -75 %, -78 %), replica_source_p1 at tt and ss_hot (-34 %, -45 %) and the cascode sources at ff_cold (-36 %, -47 %). These nets take the transient path, which is why it exists (review R16). At tt and ss_hot the worst nets are the vcn and vcp branches, whose linear figures stay within 18 %. At ff_cold the linear model alone would give 55 ns for the worst net against the simulated 118 ns of replica_source_n1. bias2, the one net under 50 mV, is within 6 % at every corner and end.

|L_neg| is 4 to 7 % low at every corner and q_min within 10 %. The error was not traced further. The model takes reciprocal capacitances (C_gd for both the Miller and the drain side), while ngspice's AC uses the transcapacitances, and the tables hold the model's inner-node figures (doc/tables.rst).

Against the plan's study
------------------------

The plan's table of the studied point came from the study's own netlist. Ours is written from the plan's description of it, and the parts that the plan gives only roughly (the cascode bias resistors of about 18 and 14 kΩ, the rail of each decoupling capacitor, the vcp diode's bulk) are choices of lib/lubnis/netlist.tcl. With the vcp diode's bulk at its own source instead of vdd, flatness moved by 0.3 to 0.5 points and q_min at ss_hot by 4 %, so these choices matter at that level. The simulated figures (`make confirmation`) against the plan's:

.. list-table::
   :header-rows: 1

   * - corner
     - tuning ratio
     - flat_dev_pct
     - q_min
     - decay (ns)
     - current (mA)
   * - tt
     - 1.651 / 1.65
     - 6.42 / 6.5
     - 4.84 / 4.8
     - **50.1 / 54 (-7.3 %)**
     - 2.84 / 2.88
   * - ff_cold
     - 1.725 / 1.72
     - **11.01 / 10.4 (+5.9 %)**
     - 3.56 / 3.5
     - **118.2 / 127 (-6.9 %)**
     - 3.40 / 3.46
   * - ss_hot
     - 1.582 / 1.58
     - 9.37 / 9.5
     - 5.23 / 5.3
     - 65.3 / 68
     - 2.43 / 2.45

The three differences beyond 5 % are on the figures that those parts set. At tt the worst net is the vcp branch, whose resistors are the ones given as "about", and at ff_cold it is the bias1 replica's source after a kick of several volts. The flatness at ff_cold is set by the tank's conductance in the band, which the cascode bias moves. We did not search for the study's exact values.

Kit models
----------

- ngspice turns the kit's res_xhigh_po body into a behavioural source, because its value reads the voltage across it, and drops the body's temperature coefficients with its model card (skywater-pdk issue 169). Only the heads keep theirs. At a flat condition the model follows ngspice, because signoff runs ngspice. A kit-law condition puts the law back by lengthening each body, in the model and in ngspice alike (see Conditions).
- The kit's varactor model is quasi-static, so neither the model nor ngspice has the channel resistance of the inverted varactor, which lowers Q in silicon (doc/tables.rst).

Conditions
----------

The sizer scores every binding row at 25 conditions: the specification's three corners, the eight crossings (ss with passives high and ff with passives low, at -40 and 85 °C, at 3.0 and 3.6 V), ss with passives low and ff with passives high at their corners' temperatures and 3.3 V, and each of these but tt again with the kit's temperature law of res_xhigh_po. targets/conditions.toml lists the 22 beyond the corners, and each names its table corner (doc/tables.rst). `lubnis::spec::conditions` returns all 25 in that order.

Under the law, each res_xhigh_po body is lengthened by the law's factor, 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 from the body's own model card, rs being the sheet resistance of the passive corner (1700, 2000, 2300 Ω). The body is rs leff/w with leff = l - 0.0592 µm, so a drawn length of l + (factor - 1) leff scales the body exactly, and the heads keep their own law. No kit file is copied. The factor is 1.1622 at ff_cold and 0.8525 at ss_hot, against hand values at -40 and 85 °C for all three passive corners (law-1.1), and the same formula with the older model set's own coefficients reproduces that set's body in ngspice at -40, 27 and 85 °C to 8e-7 (law-4.1). The lengthened body holds the factor to 1e-9 in the kit's subckt (law-3.1). Lengthening also moves the body's parasitic capacitance by about 0.5 fF a filter resistor and its voltage coefficient slightly, which the real law would not.

The studied point at every condition, model / ngspice on the same netlist (`make conditions`, which runs `lubnis model --nodal --linear --conditions all`, `lubnis confirm --corners all --benches zin` and `lubnis confirmation --rows ac`). The last column names the binding rows that each side misses.

.. code-block:: text

   condition          vdd  law    |L| 0 V (nH)  |L| 3.3 V (nH)      flat (%)         q_min         ratio      idd (mA)  misses (model; ngspice)
   tt                3.30 flat  243.5 / 257.3   401.7 / 424.7   5.914 / 6.42    4.681 / 4.843   1.652 / 1.651   2.884 / 2.843   none; none
   ff_cold           3.30 flat  145.1 / 155.8   250.3 / 268.9   11.37 / 11.01   3.471 / 3.558   1.727 / 1.725   3.464 / 3.404   none; none
   ss_hot            3.30 flat  384.2 / 401     607.2 / 634.3   8.766 / 9.374    5.72 / 5.234   1.582 / 1.582   2.461 / 2.432   none; none
   ss_hot_3v0        3.00 flat  454.4 / 471.4   722.3 / 748.9     9.8 / 10.39   5.495 / 5.053   1.589 / 1.589   1.789 / 1.77    none; none
   ss_hot_3v6        3.60 flat  338.1 / 355.6   523.3 / 551.8   7.901 / 8.557   5.772 / 5.46    1.548 / 1.552   3.193 / 3.152   none; none
   ss_cold_3v0       3.00 flat  255.3 / 268.2   408.8 / 429.8   5.093 / 5.487   7.128 / 7.374   1.602 / 1.603   1.663 / 1.641   none; none
   ss_cold_3v6       3.60 flat  177.5 / 190.3     275 / 297     3.695 / 4.107   5.851 / 6.051   1.549 / 1.561   3.489 / 3.431   none; none
   ff_cold_3v0       3.00 flat  168.7 / 179.6   291.9 / 310.3   9.959 / 9.583   3.762 / 3.867    1.73 / 1.728   2.459 / 2.42    none; none
   ff_cold_3v6       3.60 flat  130.7 / 141.7   221.2 / 240     12.81 / 12.4    3.221 / 3.305   1.692 / 1.694   4.539 / 4.456   none; none
   ff_hot_3v0        3.00 flat    314 / 328.5     540 / 564.1   11.37 / 10.76   3.657 / 3.792    1.72 / 1.717    2.45 / 2.42    none; none
   ff_hot_3v6        3.60 flat  246.6 / 263.4   415.3 / 443.5   15.27 / 14.67   3.053 / 3.151   1.684 / 1.683   4.062 / 4.001   flat_dev_pct; none
   ss_hot_low        3.30 flat  331.6 / 346.5   563.9 / 589.8   10.19 / 9.745   3.869 / 3.984   1.702 / 1.702   2.502 / 2.473   none; none
   ff_cold_high      3.30 flat  167.4 / 179.7   268.6 / 288.3   3.959 / 4.353   5.435 / 5.649   1.606 / 1.604   3.423 / 3.364   none; none
   ff_cold_law       3.30  kit  145.5 / 156.2   250.9 / 269.3   8.298 / 8.009   3.878 / 3.99    1.726 / 1.725   3.443 / 3.383   none; none
   ss_hot_law        3.30  kit  382.4 / 399.6   604.8 / 632.4    8.72 / 9.343   5.643 / 5.37    1.583 / 1.582   2.481 / 2.452   none; none
   ss_hot_3v0_law    3.00  kit  453.1 / 470.1   720.6 / 747.2    9.78 / 10.38   5.638 / 5.173    1.59 / 1.59    1.806 / 1.787   none; none
   ss_hot_3v6_law    3.60  kit  336.4 / 354.2     521 / 549.8   7.848 / 8.514   5.117 / 5.326   1.549 / 1.552   3.217 / 3.176   none; none
   ss_cold_3v0_law   3.00  kit  255.6 / 268.5   409.3 / 430.2   5.112 / 5.504   8.342 / 8.67    1.601 / 1.602   1.649 / 1.627   none; none
   ss_cold_3v6_law   3.60  kit  177.9 / 190.6   275.6 / 297.6   3.723 / 4.132   6.612 / 6.878   1.549 / 1.561   3.469 / 3.411   none; none
   ff_cold_3v0_law   3.00  kit    169 / 179.9   292.3 / 310.7   7.206 / 6.905   4.252 / 4.389    1.73 / 1.727   2.441 / 2.402   none; none
   ff_cold_3v6_law   3.60  kit    131 / 142     221.6 / 240.5   9.394 / 9.075   3.567 / 3.671   1.692 / 1.693   4.515 / 4.431   none; none
   ff_hot_3v0_law    3.00  kit  312.8 / 327.4   538.5 / 562.8   14.86 / 14.15   3.262 / 3.369   1.722 / 1.719   2.471 / 2.441   none; none
   ff_hot_3v6_law    3.60  kit  245.6 / 262.2   413.9 / 441.9    19.6 / 18.86   2.769 / 2.853   1.685 / 1.685    4.09 / 4.029   flat_dev_pct, q_min; flat_dev_pct, q_min
   ss_hot_low_law    3.30  kit  330.5 / 345.3   562.5 / 588.3    13.4 / 12.89   3.427 / 3.517   1.704 / 1.704   2.525 / 2.495   none; none
   ff_cold_high_law  3.30  kit  167.9 / 180     269.4 / 288.7   3.992 / 4.378   6.065 / 6.347   1.606 / 1.604   3.405 / 3.347   none; none

ngspice misses two binding rows at one condition, ff, 85 °C, 3.6 V with the law: q_min 2.85 and flatness 18.9 %, against 3.15 and 14.7 % with flat bodies. The model misses the same two there and also flatness at the flat ff_hot_3v6 (15.27 % against ngspice's 14.67 %), because its flatness runs 3 to 5 % high at ff. Every other condition holds every row in both. The binding margins are thin at ff_hot_3v0_law (flatness 14.2 %, q_min 3.37) and ss_hot_low_law (12.9 %). signoff simulates flat bodies only, so its tool row on signoff/pending names the law and the crossings run with lengthened bodies that stands in.

Speed
-----

A candidate at 25 conditions must cost the sizer at most 25 s of core time. The model now gives the same figures as before within 1e-6 (tests/cases/model_studied_CORNER.tsv holds the report of the studied point at the three corners from before this work, and nodal-8 compares every figure and pole with it). These changes make it fast:

- a binary cache of each table, read in about 0.2 s for a corner (doc/tables.rst)
- the weights of a lookup found once for every figure at a point, and the Jacobian from the interpolation's slopes
- res_xhigh_po's subckt evaluated once for each size and condition, with the body's expression compiled to a lambda of its voltages
- the impedance sweep and the eigenvectors on the Hessenberg form
- decay stepping ended by the envelope
- conditions spread over worker processes by `lubnis::workers::evaluate`, one run folder each, each loading a table corner once, with results equal to the serial run's as text (workers-1.1, workers-1.2)

`make bench` runs `lubnis bench`, the studied point at the 25 conditions, the model in one process and on workers against ngspice's op, zin and tune of the same point, each time the least of three repeats in one run. The machine is shared, and the reference loop before and after shows it slowing by two times within the run, so the ratios move by that much between runs. One run:

.. code-block:: text

   25 conditions, 5 table corners, 8 jobs, least of 3 repeats

   one condition, one core                        mean (s)   most (s)
   AC and DC figures with the poles                  0.319      0.339
   linear decays, every net, both ends               0.189      0.216
   whole evaluation                                  0.509      0.552

   run                                            time (s)
   loading every table corner once                    1.10
   model, 25 conditions, one worker                  15.20
   model, 25 conditions, all jobs                     5.04
   ngspice op and zin, 25 conditions, one job         4.86
   ngspice op and zin, 25 conditions, all jobs        1.02
   reference loop of one core, before                 0.19
   reference loop of one core, after                  0.41

   ratios
   model against ngspice, one job                     3.13
   model against ngspice, all jobs                    4.94
   model, one job against all jobs                    3.02
   ngspice, one job against all jobs                  4.76
   candidate at every condition, core s               12.7

A condition takes 0.32 s of one core on average (0.34 s at most) for the AC and DC figures with the poles, and 0.19 s (0.22 s at most) for the linear decays of every net at both ends, so a candidate at all 25 conditions costs 12.7 core-s. Before this work one evaluation at tt took 2.5 s here, 1.4 s of it in the decays, with the tables loaded in 5.4 s (a timed run of `lubnis::nodal::evaluate` on the commit before it). ngspice gives the op, zin and tune figures of the same point three to five times faster still. The transient path costs about 27 core-s a condition with a 250 ns window (two runs of 16 nets with one reference each), which is why it stays on the finalists.
