PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN = design/neg_inductor.tcl

CORNERS = tt ff_cold ss_hot
TABLES = $(foreach corner,$(CORNERS),$(foreach device,nfet_g5v0d10v5 pfet_g5v0d10v5 varactor,build/tables/$(device)_$(corner).tsv))

.PHONY: all tables reduced-tables paper-example paper-figure stability-grid crosscheck schematic layout signoff unit test clean

all: signoff

# TABLES
tables: $(TABLES)

$(TABLES) &: bin/lubnis lib/lubnis/tables.tcl lib/lubnis/spec.tcl signoff/neg_inductor.limits.toml
	bin/lubnis tables --out build/tables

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

# SCHEMATIC
schematic: build/xschem/inverter_pair.spice

build/xschem/inverter_pair.spice: xschem/inverter_pair.sch xschem/inverter_pair.sym xschem/xschemrc xschem/netlist.sh lib/lubnis/design.tcl $(DESIGN)
	bash xschem/netlist.sh inverter_pair

# LAYOUT
layout: build/gds/inverter_pair.gds

build/gds/inverter_pair.gds build/mag/inverter_pair.mag &: layout/inverter_pair.tcl layout/build.tcl lib/lubnis/design.tcl $(DESIGN)
	LUBNIS_CELL=inverter_pair $(MAGIC) layout/build.tcl </dev/null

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
