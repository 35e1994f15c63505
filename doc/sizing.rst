Sizing
======

`lubnis size` searches the sizes of both forms of the ring on the nodal model and writes the design point, design/neg_inductor.tcl, with the model's predictions at every case. It reads targets/neg_inductor.tcl, the embedded default, which names the specification's binding rows, the 25 conditions of the model (doc/model.rst), the layout allowance, the mismatch cases, the start points under targets/starts/ and the variables of each form with their ranges. A copy of the targets file with other limits sizes the block for other targets.

Scoring
-------

Every candidate is evaluated at every case, and each binding row gives a margin, (value - limit)/limit for a lower limit and (limit - value)/limit for an upper one. The cascode row holds inverter 1's NMOS and PMOS cascodes in saturation, V_DS - V_DSAT at least 0 V, with a margin scale of 0.2 V. A candidate is scored by its three least margins, so one point beats another when its least margin is larger, and on a tie the second and third decide. The sizer exits non-zero when the best point has a negative margin, names the row, the case and the mechanism, and the design point it writes says so in its first line.

.. list-table:: Rows
   :header-rows: 1

   * - row
     - figure of the model
     - limit
   * - tuning_ratio
     - greatest over least |L_neg| of 13 vtune points at 100 MHz
     - ≥ 1.5 (specification)
   * - flatness
     - largest |L(f)/L(100 MHz) - 1|, 20 to 200 MHz, both ends
     - ≤ 15 % (specification)
   * - q_band
     - least Q, 50 to 200 MHz, both ends
     - ≥ 3 (specification)
   * - decay
     - slowest net's decay after a 100 fC kick, both ends, both allowance levels
     - ≤ 200 ns (specification)
   * - supply_current
     - current from vdd, worse end
     - ≤ 6 mA (specification)
   * - cascode
     - least V_DS - V_DSAT of inverter 1's cascodes, both ends
     - ≥ 0 V (targets)

The large-signal row is not scored, because its 50 mV shift needs a large-signal transient. It is left to the large bench (pending row lubnis:benches).

The cases are the 25 conditions and eight mismatch cases. A mismatch case moves the tank and the port by 3.5 sigma of their DC spread at one condition and vtune end, and judges the tuning ratio, flatness, q_min and the cascodes there. The tank goes low at vtune 0 at ff, -40 °C (3.3 and 3.6 V), where only the fixed leg holds it and inverter 1's NMOS cascode has the least headroom, and high at vtune 3.3 V at ss, -40 °C, 3.6 V, where the varactor has the least inversion (R23, R25). The port goes both ways in each, and tt takes one case each way.

Decay
-----

In the search every net's decay is the linear prediction from the modes, worst over both vtune ends and both allowance levels, for nets whose kick exceeds 50 mV too. Transients run only on the finalist (R21): the pulse test of every net in ngspice at the four decay conditions (ff_cold, ss_hot and ss at 85 °C at 3.0 and 3.6 V), both vtune ends and both allowance levels, with a 250 ns window and each run stopped at its first net past 200 ns. The transient figure, the worse of the two allowance levels, then replaces the linear one at those conditions. A finalist whose transient decay misses is repaired: the filters, the hold, the bias1 replica, the cascode bias branches and the cascode width are moved one step each way, every move judged by the pulse test of every net at the conditions it misses and by the model on the cases of the least margins, and the best move is taken when it beats the finalist at every case, for up to four rounds.

Layout allowance
----------------

Every pulsed net carries 10 fF of wiring, and each MIM capacitor's metal3 bottom plate adds its capacitance to substrate on the net that the design puts it on (the second terminal of cap_mim_m3_1, or the net that the capacitor's `bottom` key names). The plate is the kit generator's metal3 around the capm, (w + 1.86) by (l + 0.4) µm, at the Magic tech file's 12.37 aF/µm² and 40.99 aF/µm (lib/lubnis/rules.tcl, rules-2.1 and rules-2.2). A 27.95 µm filter capacitor brings about 15 fF. The second level adds 15 fF more on every pulsed net, and decay is the worse of the two levels, because the figure jumps between lobes of a tail when a small net's capacitance moves (R27). The allowance enters the model as capacitors to vss and the ngspice decks of `lubnis size-confirm` and the finalists' transients as the same capacitors.

Mismatch
--------

The model gives each net's DC spread from the kit's threshold mismatch on every transistor (sw_mm_vth0 of the two g5v0d10v5 devices, 8.2 and 12 mV µm, over the root of each device's area), summed through the adjoint of the DC Jacobian. A 30-sample ngspice run of the first start point at tt (one `.option seed=N` card a sample with the kit's mismatch switch on) gives the spread of tank and port at both vtune ends, and the greatest ratio of simulated to modelled spread scales the model in every case, because ngspice also draws current factors and passives. A mismatch case then finds the DC currents into tank and port that move them by 3.5 scaled sigma at its end, and holds those currents over the tuning sweep, as an offset current is held.

Search
------

From each start point the search moves every variable one step each way (a factor of 1.2, then 1.08 and 1.03, or one varactor finger) and scores the moves on the cases that hold the two least margins of each row. The best move and the helping moves taken together are then scored on every case, and the better of the two is taken when it beats the point; when neither does, the step shrinks. Every composed point is put on the kit's grid and within the Magic generators' rules (lib/lubnis/rules.tcl), so the design point written is drawable as it stands (size-3.2). The best point of each form is searched on for more rounds, and the best point of the better form is the finalist. After its transients and any repair, its tuning ratio, flatness, q_min and current at the 25 conditions are run in ngspice with the allowance as capacitors, and ngspice's figures stand in for the model's there, so a margin that only the model holds is not reported as met. The chosen point's mismatch spread is then taken from its own 30-sample run before its mismatch cases are scored again.

CI does not search. `lubnis size --check` evaluates the committed point at every case on the linear model and fails when a figure drifts from its stored prediction by more than 0.2 % (flatness 0.02 points, cascode 1 mV, linear decay 2 %) or a margin that was met turns negative. Decay on the decay conditions is not compared there, because it came from transients; in CI it is to come from signoff's pulse bench.

Design point
------------

`make size` with no cached figure of the same library (run of 2026-12-21, log build/size/size.log) searched 1033 candidates in 1682 s on eight jobs and chose the tank-hold point that grew from the seventh study's point with the full-size bias1 replica (targets/starts/replica_full.tcl). Its finalist missed decay in the transients at ss, 85 °C, 3.0 V (bias1 at vtune 3.3 V, past the 250 ns window at the second allowance level), and one repair move, gate2's filter resistor back to its start length, closed it. Only these entries differ from that start:

.. list-table::
   :header-rows: 1

   * - part
     - start (replica_full)
     - design point
   * - inverter 1
     - NMOS 13, PMOS 33 µm, L 0.5 µm, 2 fingers each
     - NMOS 15.6, PMOS 39.6 µm
   * - inverter 1 cascodes
     - NMOS 26, PMOS 66 µm
     - NMOS 21.68, PMOS 55 µm
   * - inverter 2 and its replica
     - NMOS 13, PMOS 33 µm and 6.5, 16.5 µm, L 0.5 µm
     - NMOS 15.6, PMOS 39.6 µm and 7.8, 19.8 µm, L 0.6 µm
   * - bias1 replica and its cascode
     - inverter 1's size
     - NMOS 22.46, PMOS 57.02 µm and NMOS 31.2, PMOS 79.2 µm
   * - reference
     - NMOS 2.44, PMOS 3.3 µm
     - NMOS 2.03, PMOS 3.96 µm
   * - tank hold
     - fixed 0.35 × 7.40 µm, switched 0.35 × 1.10 µm, switch 6/1 µm
     - fixed 0.35 × 5.14 µm, switched 0.35 × 0.76 µm, switch 7.2/1 µm
   * - gate1 filter
     - 27.95 µm square, 0.35 × 15.03 µm
     - 27.95 µm square, 0.35 × 21.64 µm
   * - gate2 filter capacitor
     - 23.22 µm square
     - 27.86 µm square
   * - varactor
     - 20/4.1 µm × 12
     - 20/4.1 µm × 14
   * - vcn branch resistor
     - 0.69 × 5.74 µm
     - 0.69 × 6.89 µm

The margin table below is the one `make size` prints, value and margin of every row at every case. At the chosen point the tuning ratio, flatness, q_min and the current at the 25 conditions are ngspice's (zin, tune and supply with the allowance as capacitors), decay at the four decay conditions is the pulse test's in ngspice, and the rest is the model's.

::

    condition                        tuning_ratio       flatness           q_band             decay              supply_current     cascode           
    tt                               2.073 +38%         10.093 +33%        5.939 +98%         65.329 +67%        3.690 +39%         0.619 +309%       
    ff_cold                          2.189 +46%         6.437 +57%         4.621 +54%         75.498 +62%        4.400 +27%         0.621 +310%       
    ss_hot                           1.962 +31%         14.385 +4%         5.808 +94%         114.0 +43%         3.177 +47%         0.569 +284%       
    ss_hot_3v0                       1.967 +31%         15.665 -4%         5.849 +95%         137.9 +31%         2.310 +62%         0.537 +268%       
    ss_hot_3v6                       1.923 +28%         13.395 +11%        5.824 +94%         90.798 +55%        4.118 +31%         0.598 +299%       
    ss_cold_3v0                      2.014 +34%         8.717 +42%         9.711 +224%        72.740 +64%        2.135 +64%         0.586 +293%       
    ss_cold_3v6                      1.985 +32%         6.544 +56%         7.288 +143%        88.478 +56%        4.549 +24%         0.733 +367%       
    ff_cold_3v0                      2.187 +46%         7.163 +52%         5.333 +78%         71.200 +64%        3.092 +48%         0.542 +271%       
    ff_cold_3v6                      2.167 +44%         6.008 +60%         4.064 +35%         75.104 +62%        5.806 +3%          0.707 +353%       
    ff_hot_3v0                       2.138 +43%         14.181 +5%         4.865 +62%         49.598 +75%        3.087 +49%         0.500 +250%       
    ff_hot_3v6                       2.099 +40%         12.779 +15%        3.579 +19%         59.399 +70%        5.120 +15%         0.562 +281%       
    ss_hot_low                       2.119 +41%         13.754 +8%         5.327 +78%         48.130 +76%        3.224 +46%         0.559 +280%       
    ff_cold_high                     2.028 +35%         6.766 +55%         6.486 +116%        94.617 +53%        4.356 +27%         0.632 +316%       
    ff_cold_law                      2.189 +46%         6.497 +57%         4.993 +66%         83.088 +58%        4.376 +27%         0.627 +313%       
    ss_hot_law                       1.964 +31%         14.290 +5%         5.917 +97%         61.737 +69%        3.200 +47%         0.564 +282%       
    ss_hot_3v0_law                   1.969 +31%         15.589 -4%         5.948 +98%         75.038 +62%        2.329 +61%         0.532 +266%       
    ss_hot_3v6_law                   1.925 +28%         13.288 +11%        5.938 +98%         52.932 +74%        4.147 +31%         0.592 +296%       
    ss_cold_3v0_law                  2.015 +34%         8.740 +42%         10.120 +237%       77.448 +61%        2.120 +65%         0.592 +296%       
    ss_cold_3v6_law                  1.985 +32%         6.580 +56%         7.925 +164%        96.125 +52%        4.527 +25%         0.739 +369%       
    ff_cold_3v0_law                  2.187 +46%         7.213 +52%         5.852 +95%         78.006 +61%        3.073 +49%         0.548 +274%       
    ff_cold_3v6_law                  2.167 +44%         6.075 +59%         4.337 +45%         85.299 +57%        5.779 +4%          0.712 +356%       
    ff_hot_3v0_law                   2.140 +43%         14.076 +6%         4.474 +49%         46.922 +77%        3.111 +48%         0.496 +248%       
    ff_hot_3v6_law                   2.102 +40%         12.641 +16%        3.370 +12%         53.854 +73%        5.154 +14%         0.557 +279%       
    ss_hot_low_law                   2.121 +41%         13.652 +9%         4.856 +62%         45.753 +77%        3.249 +46%         0.554 +277%       
    ff_cold_high_law                 2.028 +35%         6.800 +55%         6.967 +132%        105.0 +47%         4.335 +28%         0.637 +319%       
    ff_cold_tank_low_port_low        2.219 +48%         6.850 +54%         3.015 +0%          .                  .                  0.122 +61%        
    ff_cold_tank_low_port_high       2.218 +48%         6.835 +54%         3.015 +0%          .                  .                  0.122 +61%        
    ff_cold_3v6_tank_low_port_low    2.229 +49%         5.785 +61%         3.232 +8%          .                  .                  0.268 +134%       
    ff_cold_3v6_tank_low_port_high   2.228 +49%         5.770 +62%         3.234 +8%          .                  .                  0.268 +134%       
    ss_cold_3v6_tank_high_port_low   1.507 +0%          4.988 +67%         5.340 +78%         .                  .                  0.256 +128%       
    ss_cold_3v6_tank_high_port_high  1.507 +0%          5.079 +66%         5.341 +78%         .                  .                  0.256 +128%       
    tt_tank_high_port_high           1.943 +30%         9.453 +37%         4.993 +66%         .                  .                  0.253 +126%       
    tt_tank_low_port_low             2.113 +41%         9.664 +36%         4.466 +49%         .                  .                  0.212 +106%       
    worst margin -4.4 % on flatness at ss_hot_3v0: L below its 100 MHz value at 200 MHz, vtune 3.3 (port and gate1 capacitance against |L_neg| at the high end) (figure from ngspice, place from the model)

The point misses flatness at ss, 85 °C, 3.0 V by 0.67 points (15.67 %) and with the kit's law (15.59 %), both at 200 MHz and vtune 3.3 V, where |L_neg| is largest (about 920 nH) and the port and gate1 carry the allowance. The model gave 14.94 % and 14.89 % there, so the search closed the row with 0.4 % of margin that ngspice does not keep. Every other row holds at every case, with thin margins on the current at ff, -40 °C, 3.6 V (5.95 mA model, 5.81 mA ngspice), on q_min with the tank 3.5 sigma low at ff_cold (3.015) and on the tuning ratio with the tank 3.5 sigma high at ss, -40 °C, 3.6 V (1.507). The rows stay on signoff/pending (neg_inductor:spec:flatness), and design/neg_inductor.tcl names the miss in its first line. The nfet_narrowed fault patches edit the inverter1 and inverter2 entries of this file, so a design point written anew needs them written again from its lines.

The plain form's best point misses several rows, on the model's figures: the tuning ratio with the tank high at ss, -40 °C, 3.6 V (1.18), flatness at ff, 85 °C, 3.6 V with the law (18.1 %) and decay at ss, -40 °C, 3.6 V with the law (218 ns) among them. Without the cascode its tank has no DC hold of its own, so the same offset moves the tank further.

::

    condition                        tuning_ratio       flatness           q_band             decay              supply_current     cascode           
    tt                               1.632 +9%          9.455 +37%         4.246 +42%         155.6 +22%         2.148 +64%         .                 
    ff_cold                          1.712 +14%         13.816 +8%         3.109 +4%          143.6 +28%         2.508 +58%         .                 
    ss_hot                           1.561 +4%          13.070 +13%        5.810 +94%         111.0 +45%         1.886 +69%         .                 
    ss_hot_3v0                       1.562 +4%          15.480 -3%         5.893 +96%         212.6 -6%          1.344 +78%         .                 
    ss_hot_3v6                       1.533 +2%          11.177 +25%        5.026 +68%         157.1 +21%         2.485 +59%         .                 
    ss_cold_3v0                      1.580 +5%          9.747 +35%         6.594 +120%        40.780 +80%        1.209 +80%         .                 
    ss_cold_3v6                      1.537 +2%          6.189 +59%         4.596 +53%         189.6 +5%          2.694 +55%         .                 
    ff_cold_3v0                      1.711 +14%         10.987 +27%        3.606 +20%         121.3 +39%         1.718 +71%         .                 
    ff_cold_3v6                      1.681 +12%         16.234 -8%         2.775 -8%          158.7 +21%         3.374 +44%         .                 
    ff_hot_3v0                       1.694 +13%         13.016 +13%        3.752 +25%         126.2 +37%         1.771 +70%         .                 
    ff_hot_3v6                       1.671 +11%         15.278 -2%         2.957 -1%          172.0 +14%         3.041 +49%         .                 
    ss_hot_low                       1.678 +12%         12.495 +17%        3.924 +31%         119.2 +40%         1.886 +69%         .                 
    ff_cold_high                     1.590 +6%          6.603 +56%         4.398 +47%         201.9 -1%          2.508 +58%         .                 
    ff_cold_law                      1.711 +14%         11.538 +23%        3.283 +9%          161.4 +19%         2.508 +58%         .                 
    ss_hot_law                       1.561 +4%          13.171 +12%        5.452 +82%         32.307 +84%        1.886 +69%         .                 
    ss_hot_3v0_law                   1.562 +4%          15.609 -4%         5.798 +93%         160.1 +20%         1.344 +78%         .                 
    ss_hot_3v6_law                   1.534 +2%          11.254 +25%        4.749 +58%         144.2 +28%         2.485 +59%         .                 
    ss_cold_3v0_law                  1.580 +5%          9.699 +35%         7.071 +136%        38.910 +81%        1.209 +80%         .                 
    ss_cold_3v6_law                  1.537 +2%          6.175 +59%         4.835 +61%         217.7 -9%          2.694 +55%         .                 
    ff_cold_3v0_law                  1.710 +14%         9.067 +40%         3.834 +28%         134.9 +33%         1.718 +71%         .                 
    ff_cold_3v6_law                  1.680 +12%         13.641 +9%         2.917 -3%          179.4 +10%         3.374 +44%         .                 
    ff_hot_3v0_law                   1.695 +13%         13.130 +12%        3.527 +18%         117.0 +41%         1.771 +70%         .                 
    ff_hot_3v6_law                   1.672 +11%         18.079 -21%        2.807 -6%          155.1 +22%         3.041 +49%         .                 
    ss_hot_low_law                   1.679 +12%         12.600 +16%        3.680 +23%         110.7 +45%         1.886 +69%         .                 
    ff_cold_high_law                 1.590 +6%          6.585 +56%         4.616 +54%         232.3 -16%         2.508 +58%         .                 
    ff_cold_tank_low_port_low        1.756 +17%         15.224 -1%         2.912 -3%          .                  .                  .                 
    ff_cold_tank_low_port_high       1.756 +17%         15.206 -1%         2.912 -3%          .                  .                  .                 
    ff_cold_3v6_tank_low_port_low    1.757 +17%         17.357 -16%        2.645 -12%         .                  .                  .                 
    ff_cold_3v6_tank_low_port_high   1.757 +17%         17.338 -16%        2.648 -12%         .                  .                  .                 
    ss_cold_3v6_tank_high_port_low   1.182 -21%         5.603 +63%         4.499 +50%         .                  .                  .                 
    ss_cold_3v6_tank_high_port_high  1.182 -21%         5.576 +63%         4.502 +50%         .                  .                  .                 
    tt_tank_high_port_high           1.531 +2%          9.255 +38%         4.201 +40%         .                  .                  .                 
    tt_tank_low_port_low             1.672 +11%         9.637 +36%         4.013 +34%         .                  .                  .                 
    worst margin -21.2 % on tuning_ratio at ss_cold_3v6_tank_high_port_high: |L_neg| 250 to 296 nH, tank at 2.121 V at vtune 3.3, so the varactor is 1.18 V below vtune

Port levers
-----------

At the case of the worst flatness every variable moved one step each way, with the allowance, gives (model's figures, from the same run):

::

    inverter2_length     1        flatness  13.50 %  q_min 5.109
    tank_capacitor       0.8333   flatness  13.73 %  q_min 7.066
    inverter2_width      1.44     flatness  13.78 %  q_min 6.102
    inverter1_width      1.44     flatness  13.84 %  q_min 7.607
    cascode1_width       0.8333   flatness  14.21 %  q_min 6.712
    varactor_fingers     1        flatness  14.35 %  q_min 6.738
    vcn_branch           1        flatness  14.35 %  q_min 6.708
    inverter2_ratio      1.2      flatness  14.45 %  q_min 6.253
    vcp_branch           0.8333   flatness  14.60 %  q_min 6.571
    inverter1_ratio      1.2      flatness  14.73 %  q_min 6.865
    filter1_capacitor    0.8333   flatness  14.80 %  q_min 6.350
    reference_nmos       0.6944   flatness  14.92 %  q_min 6.448
    reference_pmos       1.44     flatness  14.92 %  q_min 6.476
    hold_switched        0.8333   flatness  14.93 %  q_min 6.407
    filter1_resistor     1.728    flatness  14.93 %  q_min 6.481
    filter2_resistor     1.2      flatness  14.94 %  q_min 6.403
    hold_switch          1        flatness  14.94 %  q_min 6.441
    replica1_size        1.728    flatness  14.94 %  q_min 6.461
    hold_fixed           0.8333   flatness  14.94 %  q_min 6.448
    replica1_size        1.2      flatness  14.94 %  q_min 6.459
    hold_fixed           0.5787   flatness  14.95 %  q_min 6.474
    hold_switch          1.44     flatness  14.95 %  q_min 6.476
    filter2_resistor     0.8333   flatness  14.95 %  q_min 6.529
    hold_switched        0.5787   flatness  14.95 %  q_min 6.509
    filter1_resistor     1.2      flatness  14.96 %  q_min 6.435
    reference_pmos       1        flatness  14.96 %  q_min 6.443
    reference_nmos       1        flatness  14.96 %  q_min 6.472
    filter1_capacitor    1.2      flatness  15.03 %  q_min 6.498
    inverter1_ratio      0.8333   flatness  15.29 %  q_min 6.051
    filter2_capacitor    1        flatness  15.38 %  q_min 6.173
    inverter2_ratio      0.8333   flatness  15.49 %  q_min 6.684
    vcp_branch           1.2      flatness  15.49 %  q_min 6.290
    varactor_fingers     3        flatness  15.53 %  q_min 6.211
    vcn_branch           1.44     flatness  15.93 %  q_min 6.081
    cascode1_width       0.5787   flatness  16.03 %  q_min 6.097
    tank_capacitor       1.2      flatness  16.26 %  q_min 5.923
    inverter1_width      1        flatness  16.30 %  q_min 5.507
    inverter2_width      1        flatness  16.34 %  q_min 6.818
    inverter2_length     1.44     flatness  16.54 %  q_min 7.387
    inverter1_length     1.2      flatness  17.69 %  q_min 5.646

Inverter 2's length back to 0.5 µm is the strongest lever (-1.4 points), then a smaller fixed tank capacitor and a wider inverter 2 or inverter 1. A longer inverter 1 (+2.8 points) and a longer inverter 2 (+1.6 points) move flatness the wrong way, as R26 found for the input pair. The search did not take the strongest lever because it raises the current at ff, -40 °C, 3.6 V past its limit, the row with the next least margin.

Allowance
---------

The allowance at the design point is 10 fF on each of the 16 pulsed nets and the bottom plates of the two filter capacitors, 15.2 fF on gate1 and 15.1 fF on gate2 (the others sit on vss or vdd). In ngspice it costs 2.95 points of flatness at ss, 85 °C, 3.0 V (12.72 % to 15.67 %), 0.035 of tuning ratio and 17.6 ns of decay there (103.1 to 120.7 ns with the first level, 1 µs window). The second level (15 fF more on every pulsed net) is the one that put bias1 past 250 ns at the finalist before repair.

Mismatch
--------

The model's spread of the tank and the port, from the kit's threshold mismatch alone, came out 1.363 times below ngspice's over seeds 1 to 30 at tt on the studied point, and 1.373 times at the design point (tank at vtune 0: 126 mV in ngspice, 92 mV in the model), so the cases use the model's spread times 1.373. At 3.5 sigma the tank moves by -542 mV at ff_cold, -477 mV at ff, -40 °C, 3.6 V and +314 mV at ss, -40 °C, 3.6 V, and the port by 321 to 389 mV. The margin table gives their figures.

The 200-sample ngspice run of the design point (`make mismatch`, seeds 1 to 200, zin and op, no allowance):

.. list-table::
   :header-rows: 1

   * - condition
     - least tuning ratio (seed)
     - greatest flatness, % (seed)
     - least q_min (seed)
     - misses
     - tank - bref, sigma at vtune 0 / 3.3 V (mV)
   * - tt
     - 2.047 (173)
     - 8.35 (23)
     - 5.006 (16)
     - 0
     - 94 / 34
   * - ff_cold
     - 2.153 (173)
     - 5.46 (16)
     - 3.554 (16)
     - 0
     - 113 / 37
   * - ff, -40 °C, 3.6 V
     - 2.104 (173)
     - 5.33 (16)
     - 3.494 (16)
     - 0
     - 99 / 38
   * - ss, -40 °C, 3.6 V
     - 1.852 (173)
     - 5.30 (110)
     - 5.453 (16)
     - 0
     - 142 / 51

No sample misses a binding row at these conditions. The 3.5 sigma cases sit below the worst of 200 samples (ratio 1.507 against 1.852, q_min 3.015 against 3.554), as 3.5 sigma lies beyond the 200-sample tail. Seeds 16, 23, 110 and 173 join 6, 66, 145 and 175 from the studies as mismatch_seeds in signoff/neg_inductor.toml, and CI's stage mismatch runs them (`make mismatch-kept`).

Confirmation
------------

`make size-confirm` runs the design point in ngspice at the 25 conditions (zin, tune and supply) and the pulse test at every net at the four decay conditions (1 µs window), without and with the allowance as capacitors, beside the model's figures for the same netlist. Decay on the left is the sizer's prediction (transient path, worse of the two allowance levels), so it stands only in the allowance rows.

::

    condition          allowance           ratio      flatness %           q_min          idd mA        decay ns
    tt                 none        2.096/2.107     7.496/8.052     5.498/5.728     3.752/3.69                  .
    ff_cold            none        2.198/2.224     4.576/5.024     4.348/4.475     4.510/4.4           -/73.002 
    ss_hot             none        1.994/1.995    11.085/11.713    6.492/5.871     3.209/3.177         -/80.712 
    ss_hot_3v0         none        2.001/2.002    12.044/12.72     6.549/5.888     2.335/2.31          -/103.1  
    ss_hot_3v6         none        1.948/1.953    10.206/10.932    5.984/5.908     4.166/4.118         -/65.672 
    ss_cold_3v0        none        2.020/2.044     6.317/6.784     8.900/9.396     2.182/2.135                 .
    ss_cold_3v6        none        1.964/2.012     4.626/5.112     6.747/7.045     4.648/4.549                 .
    ff_cold_3v0        none        2.196/2.223     5.107/5.572     5.114/5.151     3.173/3.092                 .
    ff_cold_3v6        none        2.159/2.2       4.906/4.71      3.784/3.942     5.950/5.806                 .
    ff_hot_3v0         none        2.177/2.179    10.812/11.564    4.493/4.679     3.134/3.087                 .
    ff_hot_3v6         none        2.132/2.137     9.581/10.491    3.316/3.461     5.205/5.12                  .
    ss_hot_low         none        2.158/2.16     10.482/11.104    4.942/5.115     3.256/3.224                 .
    ff_cold_high       none        2.034/2.056     4.882/5.335     6.018/6.28      4.464/4.356                 .
    ff_cold_law        none        2.198/2.224     4.644/5.087     4.679/4.833     4.486/4.376                 .
    ss_hot_law         none        1.995/1.997    10.997/11.624    6.610/5.989     3.233/3.2                   .
    ss_hot_3v0_law     none        2.002/2.004    11.989/12.648    6.677/5.996     2.353/2.329                 .
    ss_hot_3v6_law     none        1.950/1.956    10.088/10.832    5.577/5.839     4.196/4.147                 .
    ss_cold_3v0_law    none        2.020/2.045     6.341/6.807    10.265/10.56     2.167/2.12                  .
    ss_cold_3v6_law    none        1.963/2.012     4.654/5.147     7.293/7.65      4.627/4.527                 .
    ff_cold_3v0_law    none        2.195/2.223     5.163/5.625     5.609/5.647     3.153/3.073                 .
    ff_cold_3v6_law    none        2.159/2.2       4.308/4.78      4.021/4.206     5.922/5.779                 .
    ff_hot_3v0_law     none        2.179/2.181    10.718/11.459    4.146/4.306     3.157/3.111                 .
    ff_hot_3v6_law     none        2.135/2.14      9.430/10.353    3.134/3.26      5.240/5.154                 .
    ss_hot_low_law     none        2.160/2.162    10.371/11.003    4.526/4.667     3.282/3.249                 .
    ff_cold_high_law   none        2.034/2.056     4.916/5.368     6.428/6.737     4.444/4.335                 .
    tt                 allowance   2.063/2.073     9.461/10.093    5.692/5.939     3.752/3.69                  .
    ff_cold            allowance   2.165/2.189     5.903/6.437     4.484/4.621     4.510/4.4      75.498/73.831 
    ss_hot             allowance   1.961/1.962    13.710/14.385    6.382/5.808     3.209/3.177     114.0/96.072 
    ss_hot_3v0         allowance   1.967/1.967    14.942/15.665    6.460/5.849     2.335/2.31      137.9/120.7  
    ss_hot_3v6         allowance   1.918/1.923    12.601/13.395    6.212/5.824     4.166/4.118    90.798/76.581 
    ss_cold_3v0        allowance   1.992/2.014     8.166/8.717     9.180/9.711     2.182/2.135                 .
    ss_cold_3v6        allowance   1.939/1.985     5.958/6.544     6.969/7.288     4.648/4.549                 .
    ff_cold_3v0        allowance   2.162/2.187     6.612/7.163     5.289/5.333     3.173/3.092                 .
    ff_cold_3v6        allowance   2.128/2.167     5.439/6.008     3.896/4.064     5.950/5.806                 .
    ff_hot_3v0         allowance   2.136/2.138    13.365/14.181    4.665/4.865     3.134/3.087                 .
    ff_hot_3v6         allowance   2.096/2.099    11.775/12.779    3.424/3.579     5.205/5.12                  .
    ss_hot_low         allowance   2.118/2.119    13.083/13.754    5.140/5.327     3.256/3.224                 .
    ff_cold_high       allowance   2.008/2.028     6.227/6.766     6.206/6.486     4.464/4.356                 .
    ff_cold_law        allowance   2.164/2.189     5.967/6.497     4.828/4.993     4.486/4.376                 .
    ss_hot_law         allowance   1.963/1.964    13.616/14.29     6.514/5.917     3.233/3.2                   .
    ss_hot_3v0_law     allowance   1.968/1.969    14.885/15.589    6.576/5.948     2.353/2.329                 .
    ss_hot_3v6_law     allowance   1.921/1.925    12.473/13.288    5.782/5.938     4.196/4.147                 .
    ss_cold_3v0_law    allowance   1.991/2.015     8.190/8.74     10.616/10.12     2.167/2.12                  .
    ss_cold_3v6_law    allowance   1.938/1.985     5.987/6.58      7.544/7.925     4.627/4.527                 .
    ff_cold_3v0_law    allowance   2.161/2.187     6.664/7.213     5.805/5.852     3.153/3.073                 .
    ff_cold_3v6_law    allowance   2.127/2.167     5.508/6.075     4.141/4.337     5.922/5.779                 .
    ff_hot_3v0_law     allowance   2.139/2.14     13.273/14.076    4.302/4.474     3.157/3.111                 .
    ff_hot_3v6_law     allowance   2.099/2.102    11.622/12.641    3.236/3.37      5.240/5.154                 .
    ss_hot_low_law     allowance   2.120/2.121    12.970/13.652    4.703/4.856     3.282/3.249                 .
    ff_cold_high_law   allowance   2.007/2.028     6.263/6.8       6.637/6.967     4.444/4.335                 .
    model/ngspice; decay predicted by the transient path at the first and second allowance levels
    ngspice 247 s and model 17 s on 6 jobs for 25 conditions

The model reads flatness 0.44 to 1.02 points low at 49 of the 50 rows and 0.2 points high at ff, -40 °C, 3.6 V without the allowance, q_min up to 0.68 high at ss at 85 °C and up to 0.53 low at ss, -40 °C, 3.0 V, the tuning ratio 0 to 2.4 % low and the current 1.0 to 2.6 % high. Decay agrees to 2 to 18 ns, the sizer's figure the longer one each time, because it takes the second allowance level.

Speed
-----

From the same run, on eight jobs: the search evaluated 1033 candidates in 1682 s, about 13.0 core-s a candidate, each scored on the 9 to 12 cases that hold the least margins and the moves taken on all 33. The finalist's transients, its repair and the ngspice AC rows took 214 s more. One candidate at all 33 cases takes 31 core-s on the model (`lubnis size --check --jobs 1`, 0.94 s a case with both allowance levels, the offset spreads and the mismatch cases' currents), and 17 s on two cores. ngspice gives the tuning ratio, flatness, q_min and current at the 25 conditions in 3.0 core-s (`lubnis confirm --corners all --benches zin --jobs 1`), so on those figures the model is about eight times slower than ngspice. It earns its place on decay, where the modes give every net at both ends in the loop, and on the mismatch cases, which need the DC sensitivity of tank and port.

Misses and next levers
----------------------

- Flatness at ss, 85 °C, 3.0 V with the allowance, 15.67 % in ngspice (15.59 % with the law). The model reads 0.7 points low there, and the search held it with 0.4 % of margin. The next lever is a guard on the flatness row in the targets that covers the model's offset, which the search then trades against the current at ff, -40 °C, 3.6 V: inverter 2's length back to 0.5 µm takes 1.4 points but adds current. The layout's own port and gate1 capacitance, printed against the allowance, decides how much of the 2.95 points the allowance costs is real.
- The margins are thin against the seventh study's at least 22 %, because every row is now held with the allowance and at 3.5 sigma of mismatch, and the current limit at ff, -40 °C, 3.6 V binds as soon as the inverters grow. Degeneration was not searched (the studies ranked it weak), and the varactor's AC coupling to bref, the untried lever of the plan, is not in the netlist yet.
- The large-signal row is not scored by the sizer.
