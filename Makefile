PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DESIGN = design/neg_inductor.tcl

.PHONY: all schematic layout signoff unit test clean

all: signoff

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
unit:
	tclsh tests/all.tcl

test:
	bash tests/stages.sh

clean:
	rm -rf build
