inverter_pair
=============

inverter_pair holds the two transconductors of the gyrator at the design point's sizes. Inverter 1 drives the tank from gate1 through NMOS and PMOS cascodes, whose gates are vcn and vcp. Inverter 2 is plain and drives the port from gate2. All six devices are nfet_g5v0d10v5 and pfet_g5v0d10v5, and the PMOS cascode's bulk is its own source, source_p1.

.. list-table::
   :header-rows: 1

   * - device
     - part of design/neg_inductor.tcl
     - drain, gate, source, bulk
   * - M_n1, M_p1
     - inverter1 (L 0.5 µm, 15.6 and 39.6 µm, two fingers)
     - source_n1 / source_p1, gate1, vss / vdd, vss / vdd
   * - M_cn1, M_cp1
     - cascode1 (L 0.5 µm, 21.68 and 55 µm, four fingers)
     - tank, vcn / vcp, source_n1 / source_p1, vss / source_p1
   * - M_n2, M_p2
     - inverter2 (L 0.6 µm, 15.6 and 39.6 µm, two fingers)
     - port, gate2, vss / vdd, vss / vdd

Layout
------

layout/inverter_pair.tcl draws the cell with the kit's Magic device generators and reads every size from the design point, so a resized point is drawn by the same script. The devices stand in three columns, each an NMOS below a PMOS with their gate bars facing: the two cascodes, then inverter 1's input devices, then inverter 2. The PMOS cascode has an nwell of its own, closed by an n tap ring on source_p1, and the two input PMOS share an nwell closed by an n tap ring on vdd. A closed p tap ring on vss goes around the whole cell. Every ring is a 0.5 µm tap with metal 1 over it and contacts along every side.

The wiring uses metal 1 and metal 2 only, so metal 3 is left to the block's MIM capacitors. tank and port are metal 2 spines between the drain bars, and each drain strip has one via at its middle rather than a column along the strip, which takes 1.9 fF off the tank and 1.3 fF off the port. The cell is 21.66 µm by 37.36 µm (809 µm², from `signoff run`) and is clean in DRC (Magic's full rules and the kit's KLayout deck) and in LVS.

.. list-table:: Extracted wiring capacitance (`signoff extract`)
   :header-rows: 1

   * - net
     - total (fF)
   * - tank
     - 12.3
   * - port
     - 9.1
   * - gate1
     - 5.6
   * - gate2
     - 6.5
   * - source_n1
     - 7.1
   * - source_p1
     - 30.2, of which 14.7 is the cascode's nwell to the substrate

The tank carries more than the sizer's 10 fF first-level allowance before any wiring of the block, and less than the second level (25 fF). gate1 sits between the tank and port spines on metal 2, so the block will have to reach it on metal 1, and vcn and vcp are via pads inside the rings.

Results
-------

The pair bench (benches/pair.spice) biases the cascodes from the block's own cascode_bias cell, holds each output at the inverter's own trip point and measures g_m, the DC gain and the input capacitance at 100 MHz there. The figures are from `signoff run` on 2026-12-21, on the extracted inverter_pair with the schematic of cascode_bias.

.. list-table::
   :header-rows: 1

   * - corner
     - trip point 1 / 2 (V)
     - g_m 1 / 2 (mS)
     - DC gain 1 / 2
     - input capacitance 1 / 2 (fF)
     - pair current (mA)
   * - tt
     - 1.560 / 1.572
     - 2.93 / 3.35
     - 54.6 / 22.2
     - 93 / 94
     - 1.76
   * - ff_cold
     - 1.526 / 1.555
     - 3.86 / 4.11
     - 71.3 / 24.4
     - 94 / 95
     - 2.09
   * - ss_hot
     - 1.599 / 1.593
     - 2.29 / 2.83
     - 45.3 / 20.9
     - 91 / 92
     - 1.51

The rows hold each inverter's g_m at 0.8 times the design point's own prediction at each corner, gain at 0.8 times the least prediction and the current at 1.2 times the greatest (doc/benches.rst). Below the first cut's budget of 2.5 mS, 40 and 2.0 mA are the g_m bounds of inverter 1 at tt (2.339 mS) and ss_hot (1.828 mS) and of inverter 2 at ss_hot (2.295 mS), both gain bounds (34.7 and 16.3) and the current bound above it (2.531 mA). Inverter 1's gain is set by its cascoded output conductance, about 54 µS at tt, and inverter 2 at L 0.6 µm has a gain near 21. Over the supply range, the stretch rows give g_m 1 from 2.22 mS (ss_hot, 3.0 V) to 3.94 mS and g_m 2 from 2.54 mS.

The rows use cascode_bias, which has no layout yet, so signoff holds them open on the schematic (pending rows neg_inductor:spec:pair_*) until that cell is drawn.

The first cut's resistance extraction found a 279 Ω artefact on the shared PMOS source strip. It has not been repeated on this cell, which signoff extracts with capacitance only.
