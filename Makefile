# ATRIS build

PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= python3
CELLS := pdm_core pdm_pixel
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists gds test unit signoff clean

all: netlists gds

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

test: unit signoff

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/pdm_pixel.toml

clean:
	rm -rf build
