# lubnis

lubnis is a Tcl tool for sizing, drawing and signing off a grounded negative inductor for electrically small VHF receive antennas (20 to 200 MHz) on the SKY130 3.3 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5). The circuit is the gyrator of "A high-Q Tunable Grounded Negative Inductor for Small Antennas and Broadband Metamaterials" (NEWCAS 2015): two CMOS inverters in a ring, each input AC-coupled, with a varactor tank that the ring gyrates into a tunable negative inductance at the port. The specification is signoff/neg_inductor.limits.toml, a locked copy that the project never edits.

The design point, design/neg_inductor.tcl, is written by the sizer (`make size`) from the targets in targets/neg_inductor.tcl, the embedded default: the tank-hold form of the design notes, a cascoded inverter 1 whose tank is held by resistor legs to a reference, replica bias nets for both filters and cascode bias branches, with the nodal model's predictions at every condition. The block is drawn in xschem as seven cells under the top cell neg_inductor, and every cell reads its sizes from the design point when it is netlisted (doc/benches.rst). inverter_pair, the two inverters of the gyrator inside one guard ring, is laid out at the design point (doc/inverter_pair.rst). The other layouts are not drawn yet.

`lubnis tables` characterises both transistors and the varactor at every corner, and a lookup serves the tables (doc/tables.rst). `lubnis model` and `lubnis stability` evaluate the paper's gyrator model and its stability with an antenna load, and `make paper-example` reproduces the paper's root loci (doc/paper_model.rst). `lubnis model --nodal` evaluates the design point on the nodal model of the ring (Z_in, tuning, poles, decay for a kick into every net, DC point, each inverter's g_m) at any of the 25 conditions that the sizer scores (targets/conditions.toml: the three corners, the crossings and opposite passives, and each again with the kit's temperature law of res_xhigh_po), spread over worker processes. `make confirmation` and `make conditions` set it beside ngspice on the same netlist, and `make bench` times it against ngspice (doc/model.rst). `lubnis size` searches both forms of the ring on the model at all 25 conditions and at 3.5 sigma mismatch cases with a layout allowance on every net, and CI runs `lubnis size --check` on the committed point (doc/sizing.rst). The zin, tune and supply benches judge the specification's rows and the pair bench judges inverter_pair (doc/benches.rst). The pulse and large benches and the other layouts are not built yet, and signoff/pending lists them.

| pin | direction | description |
|---|---|---|
| port | inout | negative-inductor terminal, AC-coupled to the antenna through at least 1 µF in every bench. The figures hold with no capacitance from the port to vss beyond the block's own. The port's own capacitance already resonates with \|L_neg\| just above the band, so a pad's capacitance there (ESD protection included) fails flatness at the high-inductance end |
| vtune | input | varactor control, 0 to 3.3 V. vtune must not exceed vdd by more than 0.3 V, during power-up and power-down as well. The varactor's p+ source and drain on vtune sit in its n-well on vdd, and further above vdd that junction is forward-biased (a latch-up trigger that also feeds current into vdd). vtune must be a low impedance at RF, decoupled to vss at the pin. At the high-inductance end the varactor's capacitance runs from the tank to vtune, so a resistive source with no capacitor at the pin lowers \|L_neg\| and Q there, which fails the tuning ratio and q_band and can fail flatness |
| vdd | supply | 3.3 V (3.0 to 3.6 V) |
| vss | ground | 0 V |

The port must be driven from an ideal source or an antenna model. From a 50 Ω instrument the block oscillates.

## Commands

    make        # builds the schematic netlists and the layout from the embedded design point, then runs signoff
    make test   # tables, the paper example and stability grid, the numpy cross-checks, the sizer's
                # check of the design point, the kept mismatch seeds, unit tests, the build from
                # source and signoff run, ending with 'N passed, N failed'

`.ci/run` installs what CI needs and runs `make test` with an empty HOME.

`make benches-schematic` runs the zin, tune, supply and pair benches on the schematic at tt, ff_cold and ss_hot with `signoff sim` (doc/benches.rst).

The tool is bin/lubnis.

| command | does |
|---|---|
| `lubnis tables [--corners A,B] [--out DIR]` | g_m/I_D tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 and the varactor table, one ngspice run a corner (`make tables` writes build/tables) |
| `lubnis lookup TABLE vgs=V vds=V vsb=V l=UM` | every figure of a table at a point, interpolated |
| `lubnis lookup TABLE gm_id=S/A l=UM` | the bias and figures at a g_m/I_D |
| `lubnis trip NMOS PMOS wn=UM wp=UM ln=UM lp=UM vdd=V` | an inverter's trip point from the tables |
| `lubnis model gm=S c=F cp=F rp=OHM` or `lubnis model lneg=H rneg=OHM cp=F rp=OHM` | L_neg, R_neg, ω_z, ω_0 and Z_in over frequency of the paper's model |
| `lubnis stability ... lpos=H rpos=OHM [--json]` | polynomial, roots, Routh verdict, the paper's simplified conditions and the exact boundaries in L_pos and R_pos |
| `lubnis paper-example` | the paper's root loci and boundaries (`make paper-example`, `make paper-figure` rewrites doc/paper_example.svg) |
| `lubnis grid` | Routh against pulse transients of the paper model (`make stability-grid`) |
| `lubnis model --nodal [--corner C] [--vdd V] [--linear] [--window NS] [--stop NS]` | the design point on the nodal model at one condition: \|L_neg\| at both vtune ends, R_neg, flatness, q_min, tuning ratio, current, poles, decay per net, DC point, saturation margins and each inverter's g_m, gain and current as the pair bench measures them (`make model` at the three corners, `make model-crosscheck` hands the matrices to numpy); `--window` and `--stop` shorten the transient path |
| `lubnis model --nodal --conditions A,B\|all [--jobs N]` | the same at many conditions on worker processes, a line a condition and the worst of each figure |
| `lubnis confirm [--corners A,B\|all] [--benches op,zin,pulse]` | the design point as a netlist of kit devices in ngspice: operating point, zin, tune points and the pulse test at every net, at the corners or any of the 25 conditions |
| `lubnis confirmation [--corners A,B\|all] [--rows all\|ac]` | the model's figures beside the simulated ones (`make confirmation` at the three corners, `make conditions` the AC and DC rows at all 25) |
| `lubnis size [--targets FILE] [--forms A,B] [--jobs N]` | searches both forms from the targets' start points, prints the margin table of each form's best point with the mechanism of its worst margin and writes the design point; exits non-zero when a margin is negative (`make size`) |
| `lubnis size --check` | the committed point at every case on the linear model against its stored predictions (`make size-check`, run in CI) |
| `lubnis size-confirm [--benches zin,pulse]` | the design point in ngspice beside the model at all 25 conditions and the pulse test at the decay conditions, without and with the layout allowance (`make size-confirm`) |
| `lubnis mismatch [--corners A,B] [--seeds 1-200\|N,N] [--benches op,zin]` | mismatch samples of the design point, one `.option seed` card a sample with the kit's mismatch switch on (`make mismatch`, `make mismatch-kept` for the seeds kept in signoff/neg_inductor.toml) |
| `lubnis bench [--jobs N] [--repeats N]` | the model at the 25 conditions in one process and on workers against ngspice's op and zin, times and ratios (`make bench`) |

The model uses R_neg = -1/(g_m^2 R_p). The paper's Eq. (3) prints -1/(g_m R_p), which has no unit of resistance. This R_neg is the series element of the paper's Fig. 2 network. The benches, the nodal model and the load of the specification's decay row read R_neg of the block as Re Z_in at 100 MHz at each vtune end instead, so the decay row's R_pos is half of that reading. The two readings differ widely. With R_pos at half the series R_neg of the Fig. 2 network fitted to Z_in over 20 to 200 MHz, the pulse into bias1 decays more slowly than 200 ns.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS, extraction and the specification's rows at every corner |
| Magic 8.3 | layout, through the kit's device generators |
| xschem | schematics, netlisted headless into the LVS reference |
| ngspice | benches |
| netgen, KLayout | run by signoff |
| tclsh 8.6 with tcllib | the tool and its tests (tcllib's csv reads the tables) |
| python3 with numpy | the cross-checks of the paper model's roots and the nodal model's eigenvalues (checks/) |

The kit is sky130A under $PDK_ROOT. `signoff` is a needed tool, and only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of what is not built or not met yet, which every CI run prints.

numpy comes from PyPI when python3 lacks it (.ci/run installs it). CACE 2.13 comes from PyPI (the version that the package index serves), installed into a virtual environment under build/ once the datasheet benches exist.

## Layout of the repository

| folder | contents |
|---|---|
| bin/ | lubnis, the command |
| lib/lubnis/ | the Tcl package: design points, corners and conditions, tables and their cache, lookups, kit passives and the resistor law, the kit's grid and generator rules, the paper model and its stability, the block netlist, the nodal model, its workers and benchmark, the confirmation decks, the mismatch runner and the sizer |
| targets/ | the sizer's targets (neg_inductor.tcl) and start points (starts/), the 22 conditions beyond the specification's corners (conditions.toml) and the table corners they add (crossings.toml) |
| design/ | design points, written by the sizer |
| xschem/ | schematics, symbols, xschemrc and the netlisting script |
| layout/ | Magic Tcl scripts, one a cell |
| benches/ | ngspice decks that signoff runs at each corner |
| checks/ | the project's own checks (the numpy cross-checks) |
| signoff/ | configuration, the locked limits copy and the pending list |
| tests/ | tcltest suites, cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ |
| doc/ | design notes (benches, inverter_pair, tables, paper model, nodal model, sizing) and the design review table |

build/ holds everything that is built and is never committed.
