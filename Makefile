# ATRIS build

PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= python3
PDK ?= sky130A
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds $(PDK))
endif

# xschemrc and the benches read these from the environment
export PDK PDK_ROOT

CELLS := pdm_core pdm_pixel
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists gds lef views test unit tables tables-check capm10 signoff netcap release clean

all: netlists gds lef

netlists: $(NETLISTS)
gds: $(GDS)

# xschem's batch exit status says nothing about the netlist, so the old file is
# removed first and the new one is checked for its subcircuit instead.
build/netlist/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	@echo "netlisting $<"
	@HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' \
		-o $(@D) -N $(@F) $< > build/netlist/$*.xschem.txt 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || (echo "xschem wrote no netlist for $*"; cat build/netlist/$*.xschem.txt; rm -f $@; exit 1)

build/gds/%.gds: layout/*.py $(NETLISTS)
	@mkdir -p $(@D)
	@echo "drawing $*"
	$(PYTHON_EXE) layout/$*.py $@

lef: build/lef/pdm_pixel.lef

build/lef/%.lef: build/gds/%.gds views/lef.tcl
	@mkdir -p $(@D)
	@echo "writing the LEF view of $*"
	@LEF_CELL=$* LEF_FILE=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		views/lef.tcl > build/lef/$*.magic.txt 2>&1 < /dev/null
	@grep -q '^END LIBRARY' $@ || (echo "Magic wrote no LEF for $*"; tail build/lef/$*.magic.txt; exit 1)

# Refresh the committed views after a layout change
views: build/lef/pdm_pixel.lef
	cp build/lef/pdm_pixel.lef views/pdm_pixel.lef

test: unit tables-check capm10 signoff netcap

unit: all
	$(PYTHON) -m pytest -q --durations=0 --durations-min=1 tests

# Device tables from the kit's models; the check regenerates them and compares with the committed ones
tables:
	$(PYTHON) -m atris tables

tables-check:
	$(PYTHON) -m atris tables --check

signoff: all
	signoff run signoff/pdm_pixel.toml

# The kit's capm.10 on every drawn cell, which the sign-off DRC deck does not hold
capm10: gds
	$(PYTHON_EXE) layout/capm10.py $(GDS)

# Per-net capacitance of the core that the sign-off run extracted, and the hand check of VBR,
# which runs mostly over open field, against its drawn area and the kit's area and fringe capacitance
EXTRACTED_CORE := build/signoff/pdm_pixel/netlists/pdm_core.spice

netcap:
	@mkdir -p build/netcap
	$(PYTHON_EXE) layout/netcap.py $(EXTRACTED_CORE) build/netlist/pdm_core.spice --out build/netcap/pdm_core.rst
	$(PYTHON_EXE) layout/netcap.py $(EXTRACTED_CORE) build/netlist/pdm_core.spice --hand VBR --gds build/gds/pdm_core.gds

# Release bars: nothing may stand on the pending list
release: all
	signoff run signoff/pdm_pixel.toml --release

clean:
	rm -rf build
