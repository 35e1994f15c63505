Paper model and its stability
=============================

The gyrator of "A high-Q Tunable Grounded Negative Inductor for Small Antennas and Broadband Metamaterials" (NEWCAS 2015, Sections II and IV) reduces to the network of its Fig. 2: R_neg in series with L_neg, in parallel with the parasitic R_p and C_p. lib/lubnis/gyrator.tcl holds that model, its input impedance Z_in(s) of Eq. (1) at any complex s, and its stability with an antenna model of L_pos in series with R_pos across the port. The nodal model of the ring is a separate file (lib/lubnis/nodal.tcl, doc/model.rst).

Model
-----

- L_neg = -(C_p + C)/g_m^2.
- R_neg = -1/(g_m^2 R_p). The paper's Eq. (3) prints -1/(g_m R_p), which has no unit of resistance. The gyrator's admittance gives the g_m^2 form, and that form reproduces the paper's numbers (g_m = 7.4 mS, C_p = 0.6 pF, C = 0.1 pF and R_p = 3 kΩ give -12.78 nH and -6.09 Ω).
- ω_z = R_neg/L_neg.
- ω_0 = sqrt((R_p + R_neg)/(R_p C_p |L_neg|)). Eq. (5) prints L_neg without the magnitude, which puts a negative number under the root whenever R_p + R_neg > 0. ω_0 is where the reactances of |L_neg| and C_p are equal.

L(f), R(f) and Q(f) follow the benches' definitions (L = Im Z_in/ω, Q = |Im Z_in|/|Re Z_in|). tests/paper.test compares Z_in with the parallel network at four complex frequencies (to 1e-12) and tests/grid.test with an ngspice AC run of the Fig. 2 network (grid-5.1, to 1e-6).

Stability with the load
-----------------------

With the load across the port the poles are the roots of the cubic (R_pos + s L_pos) D(s) + N(s), where Z_in = N/D:

- a_3 = C_p R_p L_neg L_pos
- a_2 = C_p R_p L_neg R_pos + (C_p R_p R_neg + L_neg) L_pos
- a_1 = (C_p R_p R_neg + L_neg) R_pos + (R_neg + R_p) L_pos + R_p L_neg
- a_0 = (R_neg + R_p) R_pos + R_p R_neg

The Routh-Hurwitz table gives the verdict. It is stable when the first column keeps one sign, and unstable when it changes sign. A row of zeros (a root pair symmetric about the origin, including a pair on the imaginary axis or a root at the origin) is undecided. A zero pivot is replaced by a small epsilon of either sign. The verdict is unstable when both signs give the same nonzero count of sign changes, and undecided otherwise. An entry whose two products cancel to within 1e-12 of their size counts as zero, so a load placed exactly on a boundary reads undecided rather than stable. Undecided is never read as stable.

The roots come from Aberth's iteration, started on circles whose radii follow the Newton polygon of the coefficients, so roots eight decades apart each start near their own magnitude. Every root must leave a residual within 1e-10 of the rounding bound (the sum of |a_k| |s|^k), or the call fails.

The exact boundaries come from the Routh verdict itself. L_pos is scanned from 1e-4 to 1e3 times |L_neg| at the given R_pos, and R_pos from 1e-6 to 10 times R_p at the given L_pos, in 140 geometric steps. Each change of verdict is then bisected to 1e-13. The boundary printed is the least value at which a stable load turns unstable. A change that turns back within one scan step (a factor of 1.12) is not seen. The paper's simplified conditions (6), L_pos ≤ |L_neg|/2 and R_pos < |R_neg|, are printed beside the verdict.

Paper example
-------------

The paper's root loci (Fig. 3) take L_neg = -10 nH, R_neg = -12 Ω, C_p = 0.3 pF and R_p = 2 kΩ, with L_pos from 2 to 10 nH at R_pos = 0 and R_pos from 1 to 12 Ω at L_pos = 5 nH. `make paper-example` computes both loci in 0.1 nH and 0.1 Ω steps, writes them with their coefficients to build/paper/locus.tsv, and draws them as build/paper/paper_example.svg. `make paper-figure` copies the picture to doc/paper_example.svg, and tests/paper.test (paper-6.5) checks that the committed picture equals a fresh one.

.. image:: paper_example.svg

.. list-table:: Boundaries of the paper example (`make paper-example`)
   :header-rows: 1

   * - boundary
     - exact
     - simplified condition
     - how the loads there fail
   * - L_pos at R_pos = 0
     - 5.849 nH
     - 5 nH
     - a complex pair crosses the imaginary axis at ±j1.54e10 rad/s (2.46 GHz)
   * - R_pos at L_pos = 5 nH
     - 12.07 Ω
     - 12 Ω
     - a real root passes through the origin (a_0 = 0), a DC instability

The simplified conditions are slightly conservative here. paper-5.3 and paper-5.4 compare both boundaries with their closed forms (the root of a_2 a_1 = a_3 a_0 in L_pos, and R_pos = R_p |R_neg|/(R_p - |R_neg|)) to 1e-9, and paper-5.1 and paper-5.2 hold 5.85 nH and 12.07 Ω to 1 %.

`make crosscheck` runs checks/roots_numpy.py, which computes the roots of the same coefficients with numpy and pairs them with the Tcl roots. Every root of all 192 locus points must agree to a relative 1e-9. The largest difference in the run on this commit was 1.8e-15.

Stability grid
--------------

`make stability-grid` (bin/lubnis grid) checks the Routh verdict against ngspice. Each grid point is the Fig. 2 network in ideal elements (ngspice accepts the negative values) with the load attached, kicked by 1 mA for 0.1 ns (10 ps edges, 100 fC) into the port. A fixed 1 µs window cannot tell a slow stable load from an unstable one (design review R5), so each transient is judged by the trend of its envelope instead. The window is set from the predicted poles and divided into segments, each two of the slowest time constants of any pole or two periods of the rightmost mode long, whichever is longer. The window is five segments, at least ten slowest time constants. A growing mode that would rise by more than e^200 over the window stops the grid with an error, because the waveform reader takes exponents to 99. The peak of the last segment against the peak of the one before reads decaying below 0.5, growing above 2, and undecided between. The ratio also gives a measured rate, which is compared with the real part of the rightmost predicted pole (the slowest pole in the table below). The step is at most 5 ps and a fortieth of the shortest period of any mode.

.. list-table:: Stability grid of the paper example (`make stability-grid`, rates in 1/s)
   :header-rows: 1

   * - load
     - L_pos (nH)
     - R_pos (Ω)
     - Routh
     - simplified
     - transient
     - envelope ratio
     - measured rate
     - slowest pole
   * - 0.8 × L boundary
     - 4.679
     - 0
     - stable
     - stable
     - stable
     - 0.138
     - -3.04e8
     - -3.08e8
   * - 0.95 × L boundary
     - 5.557
     - 0
     - stable
     - unstable
     - stable
     - 0.136
     - -9.05e7
     - -9.06e7
   * - 1.05 × L boundary
     - 6.142
     - 0
     - unstable
     - unstable
     - unstable
     - 7.46
     - 1.03e8
     - 1.02e8
   * - 1.2 × L boundary
     - 7.019
     - 0
     - unstable
     - unstable
     - unstable
     - 7.91
     - 5.16e8
     - 4.99e8
   * - 0.95 × |L_neg|/2
     - 4.75
     - 0
     - stable
     - stable
     - stable
     - 0.135
     - -2.93e8
     - -2.93e8
   * - 1.05 × |L_neg|/2
     - 5.25
     - 0
     - stable
     - unstable
     - stable
     - 0.137
     - -1.74e8
     - -1.75e8
   * - 0.8 × R boundary
     - 5
     - 9.658
     - stable
     - stable
     - stable
     - 0.135
     - -4.72e8
     - -4.72e8
   * - 0.95 × R boundary
     - 5
     - 11.47
     - stable
     - stable
     - stable
     - 0.135
     - -1.17e8
     - -1.17e8
   * - 1.05 × R boundary
     - 5
     - 12.68
     - unstable
     - unstable
     - unstable
     - 7.39
     - 1.17e8
     - 1.17e8
   * - 1.2 × R boundary
     - 5
     - 14.49
     - unstable
     - unstable
     - unstable
     - 7.40
     - 4.62e8
     - 4.62e8
   * - 0.95 × |R_neg|
     - 5
     - 11.4
     - stable
     - stable
     - stable
     - 0.135
     - -1.31e8
     - -1.31e8
   * - 1.05 × |R_neg|
     - 5
     - 12.6
     - unstable
     - unstable
     - unstable
     - 7.39
     - 1.02e8
     - 1.02e8

Every point agrees with Routh, and every measured rate is within 3.4 % of the slowest pole (grid-1 and grid-2 in tests/grid.test hold 10 %). Where the simplified conditions and Routh differ (0.95 times the L boundary and 1.05 times |L_neg|/2), the transient sides with Routh. In a `make test` run on eight cores the paper stage (the example and the grid) took 5 s. The grid of the drawn block, on its extracted netlist, is still to come (pending row lubnis:stability-grid).

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - prints
   * - ``lubnis model gm=7.4m c=0.1p cp=0.6p rp=3k`` or ``lubnis model lneg=-10n rneg=-12 cp=0.3p rp=2k [freq=10meg,100meg]``
     - L_neg, R_neg, ω_z, ω_0, and Z_in, L, Q over the frequencies
   * - ``lubnis stability ... lpos=5n rpos=0 [--json]``
     - coefficients, roots, Routh table and verdict, the simplified verdict and both boundaries
   * - ``lubnis paper-example [--out DIR]``
     - the example's boundaries and loci, locus.tsv and paper_example.svg
   * - ``lubnis grid [--out DIR] [--jobs N]``
     - the stability grid and grid.tsv

Numbers take SPICE suffixes. A missing, repeated, unknown or non-numeric parameter, a non-positive R_p, C_p or g_m, a non-negative L_neg and a negative L_pos or R_pos stop the command with a message and exit status 1.
