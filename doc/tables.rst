Device tables
=============

`lubnis tables` characterises nfet_g5v0d10v5, pfet_g5v0d10v5 and the PMOS varactor at each corner of the specification, and lib/lubnis/lookup.tcl serves the tables to the model and the sizer. Each corner is one ngspice deck run by one single-threaded process, with the same model files that signoff includes for that corner, and the corners run in parallel up to the core count. `make tables` writes build/tables/DEVICE_CORNER.tsv for the three corners and for the table corners ss_cold (ss, -40 °C) and ff_hot (ff, 85 °C) of targets/crossings.toml, which `--spec` takes beside the limits file, and the tables are never committed. These five cover every process and temperature of the 25 conditions in targets/conditions.toml (doc/model.rst), and the nodal model refuses a table whose header names another process or temperature than its condition (nodal-7.7). The reduced tables under tests/cases/tables come from `make reduced-tables` and carry their generator in the header.

Transistors
-----------

Each length has one instance of a single finger, 6.5 µm for the NMOS and 16.5 µm for the PMOS, the finger of both inverters. Its junctions are those of an inner finger, whose source and drain strips (0.29 µm) are each shared with a neighbour: AD = AS = 0.145 W and PD = PS = W + 0.29 µm. This is what Magic extracts for the middle finger of a generated three-finger device (tables-10.1). An outer strip of a real device adds half a strip more. Every simulation runs with wnflag=1, as the benches do.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - vgs
     - 0 to 3.6 V in 50 mV steps
   * - vds
     - 0 to 0.2 V in 50 mV steps, 0.3 to 0.6 V in 0.1 V steps, 0.8 to 3.6 V in 0.2 V steps
   * - vsb
     - 0 to 2 V in 0.25 V steps (the hold switch's source sits 1.55 V above its bulk)
   * - l
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 4 µm

The voltages of the PMOS table are source-referred magnitudes, so both tables read alike, and vsb is the reverse body bias of either device. The grid runs to 3.6 V so that the 3.6 V crossings stay inside it. Every figure is per µm of width.

.. list-table::
   :header-rows: 1

   * - column
     - figure
     - unit
   * - id, gm, gds, gmb
     - drain current and its derivatives in V_GS, V_DS and V_BS
     - A/µm, S/µm
   * - cgg
     - gate capacitance with every other terminal at AC ground, overlaps included
     - F/µm
   * - cgd, cgs
     - gate to drain and gate to source, overlaps included
     - F/µm
   * - cdb, csb
     - drain to bulk and source to bulk, junction included
     - F/µm
   * - cdd, css
     - total capacitance of the drain and of the source
     - F/µm
   * - vth, vdsat
     - the model's threshold and saturation voltage at the point
     - V

The model reports its small-signal figures at its inner nodes, and the source and drain strip resistance of the kit's model (about 10 Ω per NMOS finger and 13 Ω per PMOS finger) sits outside them. The tables keep the model's figures. At the terminals g_m, g_ds and g_mb are 0.4 to 0.7 % lower and css up to 1.4 % lower at the eight points of tables-8 (an AC run of each point at 1 MHz), while every figure matches an operating point at the same bias to better than 0.001 %.

Varactor
--------

The varactor is a pfet_g5v0d10v5 finger of 20 µm with drain and source at vtune, bulk at vdd and the gate on the tank. Its table has two voltage axes, because the well bias moves the threshold: vgs = V(tank) - V(vtune) from -3.3 to 3.3 V in 0.1 V steps and vbs = V(vdd) - V(vtune) at -0.3 V and from 0 to 3.6 V in 0.6 V steps, at L = 0.5, 1, 2 and 4.1 µm. The point at -0.3 V is there because the tuning sweep takes vtune to 3.3 V at the 3.0 V crossings, where the varactor's junctions to its well are 0.3 V forward. At each point an AC run at 100 MHz gives the gate admittance, and the table holds its series form: c, the series capacitance per µm² of gate, and r, the series resistance times the gate area (Ω µm²).

With the tank at 1.55 V and a 4.1 µm finger, c is 2.76 fF/µm² at vtune 3.3 V and 0.63 fF/µm² at vtune 0 V, a ratio of 4.4 at tt and at ss_hot (build/tables from `make tables`). In strong inversion c is 2.88 fF/µm², 2 % under the oxide's 2.94 fF/µm² (tables-9.2). Note that the kit's model is quasi-static (acnqsmod and rgatemod are 0), so r holds only the strip and body resistance of the model, about 5.5 Ω per finger whatever its length, and not the resistance of the channel. The sizer must add the channel's part.

Lookups
-------

A lookup interpolates linearly in every axis and fails outside the grid, because the tables are never extrapolated. The reader checks every value and the completeness of the grid, so a garbled line, a missing column or a hole fails with its line number.

.. list-table::
   :header-rows: 1

   * - command
     - answer
   * - `lubnis lookup TABLE vgs=V vds=V vsb=V l=UM`
     - every figure at the point
   * - `lubnis lookup TABLE gm_id=S/A l=UM [vds=V] [vsb=V]`
     - the V_GS on the strong-inversion side where g_m/I_D meets the target, with current density, g_m/g_ds, C_gg/g_m and f_T (vds 1.65 V and vsb 0 unless given)
   * - `lubnis trip NMOS PMOS wn=UM wp=UM ln=UM lp=UM vdd=V`
     - the inverter's trip point, where input and output are equal

The trip point of the design point's inverter 2 from the tables is within 5 mV of a DC sweep of the inverter_pair schematic at tt, ff_cold and ss_hot (3.5, 4.8 and 1.9 mV, tables-7.4).

.. list-table::
   :header-rows: 1

   * - corner
     - tables (V)
     - DC sweep (V)
   * - tt
     - 1.5551
     - 1.5547
   * - ff_cold
     - 1.5283
     - 1.5282
   * - ss_hot
     - 1.5811
     - 1.5803

At g_m/I_D = 10 S/A (L = 1 µm, tt) the answer's current density is 1.4 % above an operating point at the returned V_GS, and the g_m/I_D there is 10.15 S/A (the operating point of tables-6.6, which holds both to 3 %). In weak inversion one 50 mV step spans a factor of about three in current, so queries there are coarser. None above 10 S/A was compared.

Cache
-----

Parsing a corner's three tables with full checks takes about 7 s, so `lubnis::tables::load PATH` reads a table through a cache file beside its .tsv (same folder and stem, suffix .cache). It returns exactly what `lubnis::lookup::load PATH` returns, with the same keys and order of figures, the doubles bit-identical and the path of the .tsv. Note that the figures come back as doubles and not as the text of the .tsv, so 0.00000000e+00 prints as 0.0.

The cache begins with a short text header: the version word (lubnis-table-cache 1), the size and crc32 of the .tsv, a crc32 of lubnis::lookup::load itself, the table header, axes, grid, strides, figures, the counts of points and values, the crc32 of the payload and last the crc32 of the header. The payload follows, every figure in turn as little-endian doubles (`binary format q*`) in grid order. Grid values are written with the fewest digits, from 15 to 17, that read back to the same double.

Every load reads the .tsv and compares its size and crc with the cache. The cache is rebuilt from the .tsv through lubnis::lookup::load when it is missing, when the .tsv's size or crc differs, or when lubnis::lookup::load has changed, and one line on stderr names the rebuilt cache. It is written under a temporary name in the same folder and renamed into place, so another process never reads half a cache. When the folder cannot be written, the parsed table is returned and stderr says so. `lubnis tables` writes the cache of every table after all the .tsv files are in place.

A garbled cache fails, and the message names the file, says what is wrong and asks for the file to be deleted (the next load then rebuilds it) or the tables rewritten with `lubnis tables`. A garbled cache is never read and never replaced by a load. These faults count as garbled:

- a first line other than lubnis-table-cache and a version, or a version other than 1
- a header line that cannot be read, a missing field or a wrong header crc
- points, values or strides that do not match the grid
- a payload shorter or longer than its count of values, or a wrong payload crc

A missing or garbled .tsv fails with the message of lubnis::lookup::load, whether a cache is present or not. A path that ends in .cache is refused, because it would name itself as its own cache, and `lubnis::tables::write_cache` refuses a table that was read from another file. `make tables` does not mend a garbled cache while its .tsv is up to date, because the make rule watches only the .tsv files, so the message asks for the cache to be deleted. The cases are tables-11.1 to tables-11.21.

The three tt tables load from their caches in 186 to 213 ms on one core of an otherwise quiet machine (15 runs on copies in build/tests/cache_work), and in up to 390 ms while another busy process shared the machine. Each transistor table spends about 25 ms reading its .tsv for the crc, 13 ms reading and checking its cache and 65 ms in `binary scan`. Rebuilding the three caches took 7.1 s, and `lubnis tables` spends about this much more on every corner it writes. The load time was measured from the top of the repository with

.. code-block:: sh

   taskset -c 1 tclsh <<'EOF'
   foreach file {tables lookup} {source lib/lubnis/$file.tcl}
   set start [clock microseconds]
   foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5 varactor} {
       set table($device) [lubnis::tables::load build/tests/cache_work/${device}_tt.tsv]
   }
   puts "[expr {([clock microseconds] - $start) / 1000}] ms"
   EOF

Run time
--------

In the run of .ci/run pinned to two cores on the commit that added the nodal model (four corners, nine V_SB values), each corner's ngspice run took 16.3 to 18.7 s and the tables stage 90 s in all. The stage prints its time on every run.
