Design review findings
======================

The design review of the plan came before any cell was drawn, and a second reading of the plan and the specification added three cases (S1 to S3). Each finding below keeps its failing case, the fix that the project carries, and the test or run that covers it. Where the part is not built yet, the row names the step of the build order and the pending row (signoff/pending) that holds it open. Figures quoted from our own runs name the run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A replica scaled by width trips 11 mV away from the 26/66 µm inverters. With a DC gain near 57, tank and port then rest at 0.97 V (tt) and 0.82 V (ff_cold) against a 1.54 V bias, and flatness at ff_cold goes from 13.4 % to 20.2 %.
     - serious
     - Each replica is built from the main inverters' unit finger. The sizer solves the DC point of every node. The supply bench prints tank and port against their bias nets.
     - The nodal model solves the DC point of every node from the tables, and tests/nodal.test (nodal-5) holds it against an ngspice operating point of the studied point at tt, ff_cold, ss_hot and ss, -40 °C, 3.0 V, with the tank's 11 to 20 mV as a listed miss (doc/model.rst). The supply bench prints tank against bref and port against bias2 at both ends, and on the schematic of the design point at the three corners (doc/benches.rst) the tank sits 28 to 128 mV below the model's DC point and the port 5 mV off bias2. The cause is the bias1 replica, drawn at 1.44 times inverter 1 with wider fingers, which trips 0.9 to 3.0 mV above inverter 1 in ngspice while the per-µm tables see no difference. The 200-sample mismatch run in ngspice carries it and misses no row. The pair bench prints each inverter's own trip point, and the tables' trip point of inverter 2 is within 5 mV of a DC sweep of inverter_pair (tables-7.4). The check on the extracted block belongs to the layout (lubnis:model-agreement).
   * - R2
     - A 1 mA pulse into gate1 decays in 277 ns and one into the shared bias net in 474 ns, against 200 ns. Inverter 1's Miller capacitance puts about 2 pF on gate1 behind 50 kΩ.
     - serious
     - One decoupled bias net per filter. The sizer predicts the slowest pole and its port residue for every labelled net. The pulse bench measures against a pulse-free run and prints a fitted tail time constant.
     - Partly. `lubnis model --nodal` predicts every pole with its amplitude at the port for a 100 fC kick into every net of the net table, and `make confirmation` sets the prediction beside the pulse test of the same netlist in ngspice at the three corners (doc/model.rst): 50, 118 and 65 ns at tt, ff_cold and ss_hot on the studied point. The sizer holds decay on the model in its search and by the pulse test on its finalist (doc/sizing.rst). The pulse bench and the fitted tail time constant are not built (lubnis:benches, neg_inductor:spec:decay).
   * - R3
     - The first cut gives a tuning ratio of 1.47 at tt, 16 % flatness at tt, 22 % at ss_hot and q_min 2.8 at ff_cold. No symmetric plain-inverter point passed all three rows at all three corners.
     - serious
     - The sizer searches each inverter's width and the varactor share, prints worst-corner margins and fails on a negative one. The g_m lever and then a cascoded inverter 1 follow if no point closes.
     - `lubnis size` on the default targets prints the margin of every binding row at every one of the 25 conditions and eight mismatch cases for the best point of each form, with the mechanism of the worst (doc/sizing.rst). On the design point ngspice misses flatness at ss, 85 °C, 3.0 V with the allowance (15.67 %), and the sizer exits non-zero naming it. A target of a tuning ratio of 10 exits non-zero, names the row and the condition, and the design point it writes says so in its first line (size-7.2).
   * - R4
     - With inverter 1's NMOS at a third of its width the block is dead but linear, so large_signal passes (0.2 % against 10 %), and the trapezoidal large bench aborts.
     - serious
     - The fault is caught by q_band and by the g_m row of inverter_pair. The large-signal catch stays a listed miss.
     - Partly. The faults nfet_narrowed_inverter1 and nfet_narrowed_inverter2 (tests/faults/) narrow one main-inverter NMOS each to 5.2 µm of 15.6 µm, and `signoff run` catches them on pair_gm1_tt and pair_gm2_tt (2.04 and 1.99 mS against 2.339 and 2.730 mS). On the block's schematic either patch drives its output to a rail and q_min falls to 0.34 to 0.98 at the three corners (doc/benches.rst). The q_band entry waits for the drawn block, because signoff judges q_band on its extracted netlist (lubnis:fault:nfet_narrowed), and the large bench is not built (lubnis:benches).
   * - R5
     - At 0.95 times the exact R boundary a stable load needs 1.15 µs to reach 1 %, so a 1 µs window cannot tell it from an unstable one.
     - serious
     - The stability grid judges each transient by the trend of its envelope over at least ten slowest time constants.
     - Partly. On the paper model, `make stability-grid` judges each pulse transient by the peaks of its last two segments over a window of at least ten slowest time constants, and tests/grid.test (grid-1 and grid-2) holds every grid point to the Routh verdict and each envelope rate to the slowest pole within 10 %. At 0.95 and 1.05 times the R boundary (11.47 and 12.68 Ω) the transients read stable and unstable, as Routh does (doc/paper_model.rst). grid-3 tests the judge just past its limits. The grid of the drawn block at both vtune ends is not built (step 8, lubnis:stability-grid).
   * - R6
     - Fourteen samples of det(G + sC) on a circle give "unstable" for a stable circuit whose roots span eight decades, and a cross-check from the same samples agrees with the wrong answer.
     - serious
     - The nodal model's poles are the eigenvalues of its state matrix, and numpy computes them independently from the same matrices.
     - The nodal model's poles are the eigenvalues of its state matrix (lib/lubnis/matrix.tcl: balancing, Hessenberg reduction, Francis QR). tests/matrix.test holds them to hand values on an RC ladder, a series RLC and a network eight decades wide. `make model-crosscheck` hands the model's G and C at the three corners and both vtune ends to checks/eigen_numpy.py in CI (largest difference below 6e-8). The R6 case on the studied point (nodal-6.1, nodal-6.2): with the 1 µF fixture the loaded block is stable with poles from -230 to -1.4e12 1/s, and with 1 nF it is unstable, numpy agreeing in both. Routh and the Aberth root finder serve only the paper's cubic (tests/paper.test).
   * - R7
     - Benches alone are 70 to 90 CPU minutes, which is 35 to 45 minutes on two cores before DRC and LVS.
     - serious
     - Budget on two cores. One ngspice process per bench and corner, a relaxed pulse step, CACE at tt on a reduced row set in CI, and stage times printed by CI.
     - .ci/run prints the time of every stage (tests/stages.sh). zin, tune and supply run as one ngspice process a corner, with both vtune ends or all 13 tune points inside .control, and the pair bench as one a corner and supply. The pulse and large benches and CACE are not built, so the budget that R7 worries about is not reached yet.
   * - R8
     - Q at 100 MHz is ill-conditioned (Re Z_in crosses zero there), so 25 fF of wiring moves it by 22 %, and the sizer's current was predicted at 1.65 V instead of the 1.553 V trip point.
     - serious
     - Compare |L_neg| at both ends, q_min and the supply current, predicted at the solved DC point.
     - Partly. The design point stores the model's |L_neg| at both ends, q_min, flatness, the tuning ratio, decay and the current at the solved DC point for every case, and `lubnis size-confirm` sets them beside ngspice on the same netlist at all 25 conditions (doc/sizing.rst). No Q at 100 MHz is predicted or compared. The check on the extracted netlist is not built (step 8, lubnis:model-agreement).
   * - R9
     - With a filter resistor removed the gate has no DC path, and the rows fail only because of where ngspice's fallback ramp stopped.
     - moderate
     - A 1 TΩ shunt on every node, and the supply bench prints each gate against its bias net.
     - signoff/neg_inductor.toml sets rshunt=1e12 for every simulation, and the supply bench prints gate1 - bias1 and gate2 - bias2 at both ends. tests/filter_open.test takes each filter resistor out of a copy of the schematic (tests/faults/hpf_gate1_resistor_open_schematic.patch and hpf_gate2) and runs the supply bench at tt, ff_cold and ss_hot: the opened gate sits 1.56 to 1.60 V off its bias and the other gate within 1 mV of its own, against under 1 µV for the intact block. The layout fault hpf_resistor_open belongs to the layout (lubnis:fault:hpf_resistor_open).
   * - R10
     - The plan quoted 5.7 nH for the L boundary of the paper example, and the Routh entry changes sign at 5.849 nH.
     - moderate
     - The tests hold 5.85 nH and 12.07 Ω to 1 %.
     - tests/paper.test holds the boundaries of `make paper-example` to 5.85 nH (paper-5.1) and 12.07 Ω (paper-5.2) within 1 %, and to their closed forms within 1e-9 (paper-5.3 and paper-5.4). They come out at 5.849 nH and 12.07 Ω. The fault rneg_sign_flipped fails both in `signoff run` (faults check).
   * - R11
     - |L_neg| spans 146 to 244 nH at ff_cold and 471 to 688 nH at ss_hot, so no antenna is stable at every corner, and the pulse bench recomputes its load per corner and cannot see it.
     - moderate
     - The datasheet states the antenna range that is stable at every corner, and the sizer reports the spread.
     - Not built (steps 5 and 7, lubnis:benches, lubnis:views).
   * - R12
     - The block oscillates with the port open and when driven from 50 Ω through the fixture.
     - moderate
     - Every bench drives the port from an ideal source, and the datasheet warns against a 50 Ω instrument.
     - Partly. The zin, tune and supply benches drive the port from an ideal current source through the 1 µF fixture and take Z_in at the pin, and the pair bench holds its outputs with ideal sources. tests/benches.test holds their figures to hand values on reference networks. The large bench's ideal voltage drive, the datasheet's warning and the 50 Ω case of the stability study are not built (lubnis:benches, lubnis:views, lubnis:stability-grid).

Findings of the later rounds
----------------------------

The second round of the design review worked cases on a stand-in of the cascoded form with a tank servo, the third on the netlist of the tank-hold form, the fourth on the resistor temperature law and the model's speed, and the fifth on the skewed reference and the layout allowance. Their cases are in the design review of the negative-inductor plan (its second to fifth rounds, and R23 and R24 found by runs between them), and the project holds them as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - With inverter 1's NMOS at a third of its width the servo re-centres it, so q_band does not fail, and a patch on the shared unit finger moves the replica with it.
     - serious
     - The patch names one main-inverter instance, and the pair rows hold each inverter's g_m.
     - Partly. inverter_pair is drawn in the cascoded form of the design point, and the pair bench biases inverter 1's cascodes from the block's cascode_bias cell. The pair rows hold each inverter's g_m at 0.8 times the design point's own prediction at each corner (pair_gm1_tt to pair_gm2_ss_hot, tests/pair_rows.test holds the bounds to `bin/lubnis model --nodal`). nfet_narrowed_inverter1 and nfet_narrowed_inverter2 patch the design point's inverter1 and inverter2 alone, so the replicas keep their sizes, and fail pair_gm1_tt and pair_gm2_tt. In the tank-hold form the narrowed NMOS drives the tank to a rail instead of being re-centred (doc/benches.rst). The q_band entry and the large-signal figure under the fault wait for the drawn block and the large bench (lubnis:fault:nfet_narrowed, lubnis:benches).
   * - R14
     - A 200-point sizer search takes 45 to 170 minutes on two cores.
     - serious
     - The design point is committed as a generated source, and CI runs `lubnis size --check` on it.
     - design/neg_inductor.tcl is written by `lubnis size` and says so. CI's stage size runs `lubnis size --check`, the committed point at all 33 cases on the linear model (17 s on two cores), and fails on a figure past its tolerance or a met margin turned negative (size-6.1 to size-6.4, and size-7.1 with a stored prediction edited 0.25 % off against a 0.2 % tolerance). The search itself took 1682 s for 1033 candidates on eight jobs (doc/sizing.rst) and stays out of CI.
   * - R15
     - The NMOS cascode sits at V_SB = 0.84 V, where tables without a V_SB axis misplace source_n1 by more than its 0.1 to 0.2 V margin.
     - moderate
     - V_SB is a table axis, and the sizer's source nodes are checked against an ngspice operating point to 20 mV.
     - Partly. The transistor tables carry V_SB from 0 to 2 V in 0.25 V steps, with g_mb and csb (tables-8). The nodal model's cascode sources (source_n1, source_p1 and the replica's) are within 5 mV of an ngspice operating point at tt, ff_cold, ss_hot and ss, -40 °C, 3.0 V (tests/nodal.test, nodal-5), against 20 mV. The sizer does not search degeneration yet (doc/sizing.rst), so its simulated spread is not ranked.
   * - R16
     - 100 fC kicks small nets by volts, so the linear decay predictor misreads them, and a servo capacitor node had not decayed within 1 µs.
     - moderate
     - Nets whose linear kick exceeds 50 mV are predicted by a short ngspice transient, and every decoupled node is pulsed.
     - Partly. Nets whose linear kick exceeds 50 mV take the pulse test of the netlist (nodal-3.1 to 3.6), and every decoupled and bias node is in the net list. The confirmation table in doc/model.rst sets the linear prediction of every net beside the simulated one: 15 of 96 cases miss by more than 30 %, all after kicks of volts. The pulse bench is not built (lubnis:benches).
   * - R17
     - One hpf cell cannot hold two filter values, and a patch on it opens both resistors.
     - moderate
     - Two cells, hpf_gate1 and hpf_gate2, and a fault that opens one named resistor.
     - Partly. The schematic has two cells, hpf_gate1 and hpf_gate2, each reading its own capacitor and resistor from the design point (tests/schematic.test), and taking one resistor out of either moves only that gate off its bias (tests/filter_open.test). Their layouts and the layout fault belong to the layout (lubnis:layout, lubnis:fault:hpf_resistor_open).
   * - R18
     - Over 200 mismatch samples the tank sits 174 mV sigma from bref, and the worst sample gives a tuning ratio of 1.464, while the first 30 seeds pass.
     - serious
     - Keep the tank's DC spread off the varactor or cut inverter 1's offset, and keep the worst seeds as fixed cases.
     - Partly. The sizer holds the tuning ratio, flatness, q_min and the cascodes with tank and port moved by 3.5 sigma at tt, at ff, -40 °C (3.3 and 3.6 V) and at ss, -40 °C, 3.6 V, the spread from the model scaled to a 30-sample ngspice run (doc/sizing.rst). The 200-sample ngspice run of the design point at those four conditions (`make mismatch`) misses no binding row in any sample (least ratio 1.852 at ss, -40 °C, 3.6 V, seed 173; least q_min 3.494 at ff, -40 °C, 3.6 V, seed 16). The worst seeds and seeds 6, 16, 66, 145 and 175 are kept as mismatch_seeds in signoff/neg_inductor.toml, and CI's stage mismatch runs them on the design point. Monte Carlo of the drawn block is not built (lubnis:mc).
   * - R19
     - Pulse and Monte Carlo runs overrun the two-core budget.
     - serious
     - One shared pulse-free reference a corner and vtune end, pinned ngspice threads, budgets from measured times.
     - Partly. The model's transient path runs each vtune end as one single-threaded ngspice process with one pulse-free reference that every net shares (lib/lubnis/nodal.tcl, lubnis::nodal::transient, nodal-3.7). The pulse and Monte Carlo benches are not built (lubnis:benches, lubnis:mc). The tables run one single-threaded ngspice a corner, and .ci/run prints their stage time.
   * - R20
     - With every res_xhigh_po body at the kit's temperature law, the studied point misses q_min (2.85) and flatness (18.9 %) at ff, 85 °C, 3.6 V with low passives, which signoff's temperature-flat bodies hide.
     - serious
     - The sizer scores 25 conditions, 12 of them with the law put in by lengthening each body, tables cover every process and temperature named, and the loader refuses a table of another one. The crossings run repeats the benches on the extracted netlist with lengthened bodies.
     - Partly. targets/conditions.toml and lubnis::spec::conditions give the 25 conditions (law-5.1 to law-5.5), the five table corners cover them, and a table of another process or temperature fails (nodal-7.7). The law's factor is held against hand values at -40 and 85 °C for every passive corner (law-1.1) and against the older model set's own law in ngspice (law-4.1), and the lengthened body against the factor (law-3.1). `make conditions` reproduces the case in ngspice, q_min 2.853 and flatness 18.86 % at ff_hot_3v6_law, with the model beside it (doc/model.rst). The sizer scores all 25 conditions and exits non-zero on a miss at any of them; at the design point ff_hot_3v6_law gives q_min 3.37 and flatness 12.64 % with the allowance in ngspice (doc/sizing.rst, and `lubnis size-confirm` in ngspice). The crossings run on the extracted netlist is not built (lubnis:crossings), and signoff/pending holds the tool row on neg_inductor:spec:* for the law.
   * - R21
     - The transient path costs 260 to 294 core-s a condition, each group of nets with its own reference, and `size --check` with transients would take about 52 minutes on two cores.
     - serious
     - Transients only on finalists, one reference a condition and vtune end, an end time of 250 ns, a stop at the first failing net, and `size --check` on the linear figures.
     - Partly. The transient path now runs one process a vtune end with one shared reference, takes `--window` (250 ns for the sizer) and `--stop` (confirm-4.4 to confirm-4.7, nodal-3.8), and costs about 27 core-s at tt with a 250 ns window. Conditions run on workers with results equal to the serial run's (workers-1.1). The sizer runs transients only on its finalist and on the repair moves at the conditions where the finalist misses, with a 250 ns window and a stop at 200 ns (doc/sizing.rst gives their count and time), and `size --check` compares the linear figures alone.
   * - R22
     - Decay by the modes' envelope moves the figures by 0.5 to 2.5 times in both directions.
     - serious
     - Decay stays the exact sum of modes, the envelope only bounds where stepping may stop, and the last crossing is bisected between the last two samples.
     - Every figure of the studied point at tt, ff_cold and ss_hot, linear decays of every net included, stays within 1e-6 of the report from before the change (nodal-8, tests/cases/model_studied_CORNER.tsv, worst 2.1e-7). The crossing is bisected to 1e-6 ns, and nodal-2.10 to nodal-2.12 hold crossings just before and after a sample, two modes in either order and a tail past the window.

   * - R23
     - Over 200 seeds at ss, -40 °C, 3.6 V the studied point misses the tuning ratio in 48 samples (least 1.092) and the seventh study's point in 7, because the tank rests near 1.7 V and the varactor is only just inverted at vtune 3.3 V.
     - serious
     - A skewed reference puts bref and the tank lower, bref's skew is a sizer variable, mismatch at ss, -40 °C, 3.6 V joins the sizer's checks, and the worst seeds are kept.
     - The reference's NMOS and PMOS widths are separate variables of the search. The sizer's cases ss_cold_3v6_tank_high_port_low and _high move the tank 3.5 sigma high at vtune 3.3 V there and judge the tuning ratio (1.507 at the design point). The 200-sample run at ss_cold_3v6 gives no miss (least 1.852, seed 173), and seed 145 is kept.
   * - R24
     - 15 fF on each of port and gate1 takes flatness at ss, 85 °C, 3.0 V from 11.3 % to 13.4 %, 25 fF to 14.7 %, and a MIM bottom plate brings about 14 fF to its net.
     - serious
     - Every binding row is held with a layout allowance on every net: each MIM bottom plate on its net and 10 fF of wiring.
     - Every case of the sizer carries the allowance (lib/lubnis/size.tcl, size-4.1 to size-4.5), the plate from the kit generator's metal3 and the Magic tech file's capacitance (rules-2.1 against a hand calculation, rules-2.2 against Magic's extraction). `lubnis size-confirm` runs the design point in ngspice without and with the allowance as capacitors (doc/sizing.rst: 2.95 points of flatness at ss, 85 °C, 3.0 V, which takes it to 15.67 %, a miss that stays on neg_inductor:spec:flatness). The extracted capacitances against the allowance belong to the layout (lubnis:layout).
   * - R25
     - With the tank lower, four of 200 samples at ff_cold put inverter 1's NMOS cascode in triode and q_min falls to 2.62.
     - serious
     - The sizer holds the NMOS cascode in saturation with the tank 3.5 sigma low at vtune 0 at ff, and mismatch is judged at ff_cold and ff, -40 °C, 3.6 V as well.
     - The cascode row (V_DS - V_DSAT of both cascodes at least 0) is judged at every case, and the four ff cases move the tank 3.5 sigma low at vtune 0 (cascode margin 0.122 V and q_min 3.015 at ff_cold with the tank 542 mV low). The 200-sample runs at ff_cold and ff_cold_3v6 give no miss (least q_min 3.554 and 3.494, seed 16), and seeds 6, 16, 66 and 175 are kept.
   * - R26
     - Inverter 1's input at 0.8 times with inverter 2 at 1.25 times takes flatness at ss, 85 °C, 3.0 V from 13.84 % to 14.49 % with the allowance, the wrong way.
     - serious
     - The sizer ranks the port levers by their simulated effect with the allowance in place.
     - `lubnis size` moves every variable one step each way at the case of the worst flatness of the chosen point, with the allowance, and prints them ranked by the flatness they give (doc/sizing.rst: inverter 2 at 0.5 µm -1.4 points, a longer inverter 1 +2.8 points).
   * - R27
     - replica_source_n1 decays in 48.6 ns at ff_cold; 15 fF more on each bias net gives 150.1 ns, because the last crossing changes lobe.
     - serious
     - The allowance covers every pulsed net, and decay is the worse of two allowance levels.
     - Decay in the search and in the finalist's transients is the worse of the first level (plates and 10 fF) and the second (15 fF more on every pulsed net). The finalist missed only at the second level (bias1 past 250 ns at ss, 85 °C, 3.0 V), and one repair move closed it (doc/sizing.rst).
   * - R28
     - vtune above vdd forward-biases the varactor's junctions to its well.
     - serious
     - The README limits vtune to 0.3 V above vdd, ramps included.
     - Stated only. The power-up bench, which prints vtune's current, is not built (lubnis:benches).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - case
     - what we ran and found
     - where it is held
   * - S1
     - The specification's supply range is 3.0 to 3.6 V, but all three corners run at 3.3 V, and g_m follows the supply because the inverters are not regulated.
     - The case holds in direction and is smaller than stated. On the first cut the stretch rows pair_gm1_supply_range and pair_gm2_supply_range of `signoff run` gave g_m from 3.43 mS at 3.3 V to 2.93 mS at 3.0 V at tt (14.6 % lower, where the case expected 23 %). On the redrawn inverter_pair the cascoded inverter 1 moves less: 2.93 to 2.81 mS at tt and 2.29 to 2.22 mS at ss_hot (4 %), and inverter 2 at L 0.6 µm 3.35 to 3.00 mS (10 %) and 2.83 to 2.54 mS.
     - The stretch rows print it on every run. The block's binding figures at 3.0 and 3.6 V belong to the crossings run, whose pending row lubnis:crossings now names them.
   * - S2
     - Nothing in the specification fixes the filter at 50 kΩ and 3.5 MHz, yet the plan rules it out as a lever although it sets the decay mode.
     - The case is right about the limits file, which has no filter row. Nothing was simulated, because the filter is not built.
     - The sizer takes each filter's resistor and capacitor as variables of targets/neg_inductor.tcl, judged on every binding row with decay (doc/sizing.rst).
   * - S3
     - Mismatch is checked only through |L_neg| at 100 MHz, which hardly moves when a trip-point offset halves R_B and opens the flatness error.
     - A 30-sample mismatch run of the pair bench at tt (`signoff sim signoff/neg_inductor.toml pair --samples 30`) gives a trip-point sigma of 1.1 mV for one 26/66 µm inverter. A one-finger replica has a quarter of the area, so about 2.2 mV, and the difference about 2.5 mV sigma. Times a gain of 50, that is 0.12 V sigma at tank or port, so the 12 mV case is a 5 sigma die and a 3 sigma die moves the tank by 0.4 V. The case holds.
     - The Monte Carlo samples are judged on flatness, Q, tuning and decay against their binding limits (pending row lubnis:mc). Larger replicas or a slow DC servo are the fixes if samples fail.

Changes to the plan
-------------------

The schematic reads its sizes from the design point at netlist time (xschem's tcleval), so the step that writes sizes into xschem/\*.sch is not needed. A resize is a change of design/neg_inductor.tcl alone, and tests/schematic.test shows a changed design point reaching the netlist.

The design point holds the tank-hold point that the sizer wrote, and every cell reads its parts from it. inverter_pair is redrawn in the cascoded form, in schematic and layout, and its first-cut entry is gone. The pair bench biases the cascodes from the block's own cascode_bias cell, which is not laid out yet, so the pair rows are judged on the schematic until it is (pending rows neg_inductor:spec:pair_*).

Every pulsed net of the net table is a pin of the cell that holds it, so all of them are nets of the top cell neg_inductor and are reached as xdut.NET, in the schematic and in the top cell's labels alike.

ngspice turns the kit's res_xhigh_po body into a behavioural source and drops its temperature coefficients, so in every simulation at a flat condition the body resistance does not move with temperature (doc/model.rst). The studies' reading of degeneration, in which the resistor's -2.5e-3/K nearly cancels the corners' spread of g_m, cannot be seen in signoff's simulations. The model and lubnis confirm put the law back at the 12 kit-law conditions by lengthening each body (R20).

The schematic gives each transistor its total width and finger count, and every simulation runs with the option wnflag=1, so the kit's models bin by finger width. Without it a 26 µm, four-finger NMOS is binned as one 26 µm device, and the schematic then draws more current than the four 6.5 µm fingers that the layout extracts to.

The sizer judges the finalist's tuning ratio, flatness, q_min and current at the 25 conditions in ngspice, with the allowance as capacitors, where the plan set ngspice's figures only beside the model's. The model reads flatness up to 1 point low, so a point that the model closes can still miss, and the sizer says so (doc/sizing.rst). A finalist that misses decay in its transients is moved on a short list of variables, each move judged by the pulse test at the conditions it misses. The mismatch cases take the model's DC spread from the kit's threshold mismatch, scaled to a 30-sample ngspice run, because a 30-sample run for every candidate does not fit the search.

A MIM capacitor larger than the generator's 30 µm side is drawn as several equal capacitors (`count` in the design point; bias2's 5 pF is three of 28.8 µm), and a design point may name the net of a capacitor's bottom plate (`bottom`), which the netlist and the allowance follow.
