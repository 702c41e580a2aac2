# coulane build

SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(filter-out symbols,$(notdir $(patsubst %/,%,$(wildcard cells/*/))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'

.SECONDEXPANSION:
.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell and add its wire loads
build/netlist/%.spice: cells/$$*/$$*.sch xschemrc tools/finish_netlist.py $(wildcard cells/symbols/*.sym)
	@mkdir -p build/xschem build/netlist
	@echo "netlist $*"
	@$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1
	@$(PYTHON) tools/finish_netlist.py build/xschem/$*.spice $@ $*

clean:
	rm -rf build
