inverter_pair
=============

inverter_pair holds the two transconductors of the gyrator. Inverter 1 drives the tank from gate1 and inverter 2 drives the port from gate2. Both are nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V with the first-cut sizes of design/neg_inductor.tcl (L = 1 µm, 26 µm NMOS and 66 µm PMOS, four fingers each).

Layout
------

layout/inverter_pair.tcl draws the cell with the kit's Magic device generators and reads the sizes from the design point, so the same script draws a resized or an unequal pair, as long as the NMOS and PMOS of each inverter have the same number of fingers (it stops with an error otherwise). The two PMOS sit side by side in one nwell, closed by an n tap ring on its edge, and the two NMOS sit below them. A p tap ring closes around all four devices. Both rings are 0.5 µm taps with metal 1 over their full length and contacts along every side.

The NMOS has its gate contacts at the top and the PMOS at the bottom, so the two gate bars face each other and are joined on metal 2. Every source strip runs straight out to its own ring on metal 1. The drains of each inverter are joined on metal 2, with vertical straps over the drain strips and a horizontal strap across each device.

The cell is 20.0 µm by 32.8 µm (654 µm², from `signoff run`). Every port is labelled on metal in the top cell: gate1, gate2, tank and port on metal 2, vdd on the top of the n tap ring and vss on the bottom of the p tap ring.

Results
-------

The figures below are from `signoff sim signoff/neg_inductor.toml pair --corner CORNER`, on the netlist extracted with capacitance. Inverters 1 and 2 are drawn alike and give the same figures.

.. list-table::
   :header-rows: 1

   * - corner
     - trip point (V)
     - g_m (mS)
     - DC gain
     - input capacitance (fF)
     - pair current (mA)
   * - tt
     - 1.555
     - 3.43
     - 50.1
     - 240
     - 1.48
   * - ff_cold
     - 1.528
     - 4.41
     - 57.3
     - 244
     - 1.75
   * - ss_hot
     - 1.581
     - 2.82
     - 45.7
     - 237
     - 1.30

The project's rows hold the first-cut budget at every corner: g_m at least 2.5 mS, DC gain at least 40 and the pair current at most 2.0 mA. The trip point is measured with the output held at the input voltage, and g_m and the gain at that point with the output held. The input capacitance is taken at 100 MHz with the output at AC ground, so it holds no Miller term.

Over the specification's supply range, the stretch rows of `signoff run` give g_m from 2.93 mS (3.0 V) to 3.87 mS (3.6 V) at tt, and 2.43 mS at ss_hot and 3.0 V, which is under the 2.5 mS budget.

A 30-sample mismatch run at tt (`signoff sim signoff/neg_inductor.toml pair --corner tt --samples 30`) gives a trip-point sigma of 1.1 mV for each inverter and a g_m sigma of 0.004 mS.

Extraction
----------

signoff extracts the cell with capacitance only (86 fF of wiring). We also ran it with wire resistance (parasitics = "rc"). Every row still holds there, but g_m falls by 4 % (2.70 mS at ss_hot). The largest resistance we found in that netlist is a single resistor of 279 Ω that Magic's resistance extraction puts between the shared middle source strip of each PMOS and vdd. That strip is 0.23 µm metal 1 with 47 contacts along its 16.5 µm, about 10 Ω end to end, so we read the resistor as an artefact of how a terminal shared by two fingers is attached. We sign off with capacitance alone until the whole block is drawn, and look at the resistance extraction again there.
