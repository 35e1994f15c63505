PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN = design/neg_inductor.tcl

CORNERS = tt ff_cold ss_hot ss_cold
SPECS = signoff/neg_inductor.limits.toml,targets/crossings.toml
TABLES = $(foreach corner,$(CORNERS),$(foreach device,nfet_g5v0d10v5 pfet_g5v0d10v5 varactor,build/tables/$(device)_$(corner).tsv))

.PHONY: all tables reduced-tables paper-example paper-figure stability-grid crosscheck model model-crosscheck confirmation conditions bench size size-check size-confirm mismatch mismatch-kept schematic benches-schematic layout signoff unit test clean

all: signoff

# TABLES
tables: $(TABLES)

$(TABLES) &: bin/lubnis lib/lubnis/tables.tcl lib/lubnis/spec.tcl signoff/neg_inductor.limits.toml targets/crossings.toml
	bin/lubnis tables --spec $(SPECS) --out build/tables

# Rewrites the committed reduced tables under tests/cases.
reduced-tables:
	bin/lubnis tables --corners tt --grid coarse --out build/reduced
	cp build/reduced/*.tsv tests/cases/tables/

# PAPER MODEL
paper-example:
	bin/lubnis paper-example --out build/paper

# Rewrites the committed picture of the loci.
paper-figure: paper-example
	cp build/paper/paper_example.svg doc/paper_example.svg

stability-grid:
	bin/lubnis grid --out build/grid

crosscheck: paper-example
	python3 checks/roots_numpy.py build/paper/locus.tsv

# NODAL MODEL
# The design point at the three corners. make model takes the transient path
# for nets whose kick is too large for the linear model; the cross-check runs
# the linear model only and hands its matrices to numpy.
MODEL_CORNERS = tt ff_cold ss_hot
LINEAR = $(foreach corner,$(MODEL_CORNERS),build/model-linear/$(corner)/figures.tsv)
NODAL = lib/lubnis/nodal.tcl lib/lubnis/matrix.tcl lib/lubnis/passives.tcl lib/lubnis/netlist.tcl lib/lubnis/lookup.tcl

model: $(TABLES)
	for corner in $(MODEL_CORNERS); do bin/lubnis model --nodal --corner $$corner > build/model-$$corner.txt || exit 1; done

$(LINEAR): build/model-linear/%/figures.tsv: $(TABLES) $(DESIGN) $(NODAL)
	mkdir -p build/model-linear
	bin/lubnis model --nodal --linear --corner $* --out build/model-linear > build/model-linear/$*.txt

model-crosscheck: $(LINEAR)
	for corner in $(MODEL_CORNERS); do for vtune in 0.0 3.3; do \
		python3 checks/eigen_numpy.py build/model-linear/$$corner/eigen_vtune$$vtune.txt || exit 1; done; done

# Predicted against simulated figures of the design point; the table goes
# into doc/model.rst.
confirmation: model
	bin/lubnis confirm --corners tt,ff_cold,ss_hot --jobs 3
	bin/lubnis confirmation > build/confirm/confirmation.txt
	cat build/confirm/confirmation.txt

# The design point at the 25 conditions of targets/conditions.toml, the
# model beside ngspice's zin, tune and supply; the table goes into
# doc/model.rst.
conditions: $(TABLES)
	bin/lubnis model --nodal --linear --conditions all --out build/conditions/model
	bin/lubnis confirm --corners all --benches zin --out build/conditions/ngspice
	bin/lubnis confirmation --model build/conditions/model --simulated build/conditions/ngspice/figures.tsv \
		--corners all --rows ac | tee build/conditions/table.txt

# Model against ngspice on the design point at every condition; not a test.
bench: $(TABLES)
	bin/lubnis bench --out build/bench | tee build/bench.txt

# SIZER
# make size searches both forms and rewrites the design point; CI runs only
# the check of the committed point.
MISMATCH_CONDITIONS = tt,ff_cold,ff_cold_3v6,ss_cold_3v6
KEPT_SEEDS = $(shell sed -n 's/^mismatch_seeds = "\(.*\)"/\1/p' signoff/neg_inductor.toml | tr ' ' ',')

size: $(TABLES)
	bin/lubnis size

size-check: $(TABLES)
	bin/lubnis size --check --out build/size-check

# The design point in ngspice beside the model, without and with the
# layout allowance; the table goes into doc/sizing.rst.
size-confirm: $(TABLES)
	bin/lubnis size-confirm --out build/size-confirm

# The 200-sample mismatch run of the design point; doc/sizing.rst.
mismatch:
	bin/lubnis mismatch --corners $(MISMATCH_CONDITIONS) --seeds 1-200 --benches op,zin --out build/mismatch

# The kept seeds of signoff/neg_inductor.toml at the same conditions.
mismatch-kept:
	bin/lubnis mismatch --corners $(MISMATCH_CONDITIONS) --seeds $(KEPT_SEEDS) --benches op,zin --out build/mismatch-kept

# SCHEMATIC
SCHEMATIC_CELLS = inverter_pair bias_replica cascode_bias tank_hold hpf_gate1 hpf_gate2 varactor
NETLISTING = xschem/xschemrc xschem/netlist.sh lib/lubnis/design.tcl $(DESIGN)

schematic: build/xschem/neg_inductor.spice $(foreach cell,$(SCHEMATIC_CELLS),build/xschem/$(cell).spice)

build/xschem/neg_inductor.spice: xschem/neg_inductor.sch xschem/neg_inductor.sym $(foreach cell,$(SCHEMATIC_CELLS),xschem/$(cell).sch xschem/$(cell).sym) $(NETLISTING)
	bash xschem/netlist.sh neg_inductor

$(foreach cell,$(SCHEMATIC_CELLS),build/xschem/$(cell).spice): build/xschem/%.spice: xschem/%.sch xschem/%.sym $(NETLISTING)
	bash xschem/netlist.sh $*

# LAYOUT
layout: build/gds/inverter_pair.gds

build/gds/inverter_pair.gds build/mag/inverter_pair.mag &: layout/inverter_pair.tcl layout/build.tcl lib/lubnis/design.tcl $(DESIGN)
	LUBNIS_CELL=inverter_pair $(MAGIC) layout/build.tcl </dev/null

# BENCHES ON THE SCHEMATIC
# The block's benches on its schematic at the three corners, the figures of
# doc/benches.rst. signoff sim judges a pair row kept to one corner at every
# corner it runs and then exits 1, so the pair runs are held to their figure
# line instead of their status.
BENCH_CORNERS = tt ff_cold ss_hot

benches-schematic: schematic
	mkdir -p build/benches-schematic
	for corner in $(BENCH_CORNERS); do \
		for bench in zin tune supply; do \
			signoff sim signoff/neg_inductor.toml $$bench --schematic --corner $$corner \
				> build/benches-schematic/$${bench}_$$corner.txt || exit 1; \
		done; \
		signoff sim signoff/neg_inductor.toml pair --schematic --corner $$corner \
			> build/benches-schematic/pair_$$corner.txt; \
		grep -q "^pair $$corner: gm1_ms=" build/benches-schematic/pair_$$corner.txt || exit 1; \
	done
	grep -h '^[a-z]* [a-z_]*:' build/benches-schematic/*.txt

# SIGN-OFF
signoff: schematic layout
	signoff run signoff/neg_inductor.toml

# TESTS
unit: tables stability-grid
	tclsh tests/all.tcl

test:
	bash tests/stages.sh

clean:
	rm -rf build
