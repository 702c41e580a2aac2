# coulane build

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := $(filter-out symbols,$(notdir $(patsubst %/,%,$(wildcard cells/*/))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'

.SECONDEXPANSION:
.PHONY: all netlist channel test lane tx bench signoff clean
all: $(VENV)/done netlist channel

# install the Python packages the scripts import
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# refit the channel and check the committed netlist is what the script writes
channel:
	@mkdir -p build/channel
	@$(PYTHON) channel/fit_channel.py --output build/channel/package_channel.spice > build/channel/fit.log
	@cmp -s build/channel/package_channel.spice spice/package_channel.spice || \
		{ echo "spice/package_channel.spice differs from what channel/fit_channel.py writes"; exit 1; }
	@echo "channel netlist matches its fit"

test: all
	$(PYTHON) -m pytest -q tests

lane: all
	$(PYTHON) benches/lane/lane.py --corner $(or $(CORNER),tt)

tx: all
	$(PYTHON) benches/tx/tx.py --corner $(or $(CORNER),tt)

# benchmark the lane bench's CPU cost at the typical corner
bench: all
	@mkdir -p build/bench
	set -o pipefail; $(PYTHON) benches/lane/lane.py --corner tt --dir build/bench/lane | tee build/bench/lane.log
	@grep -E '^(cpu_s|bits_simulated|bits_compared|cpu_s_per_compared_bit) =' build/bench/lane.log

signoff: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/coulane.toml

# netlist one leaf cell and add its wire loads
build/netlist/%.spice: cells/$$*/$$*.sch xschemrc tools/finish_netlist.py $(VENV)/done $(wildcard cells/symbols/*.sym)
	@mkdir -p build/xschem build/netlist
	@echo "netlist $*"
	@$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1
	@$(PYTHON) tools/finish_netlist.py build/xschem/$*.spice $@ $*

clean:
	rm -rf build $(VENV)

# walk the deskew code one step per word clock and count the slicer clock pulses (too long for CI)
.PHONY: deskew-walk
deskew-walk: all
	$(PYTHON) benches/deskew_walk/deskew_walk.py --corner $(or $(CORNER),ss) --dir build/walk/$(or $(CORNER),ss) $(if $(WALKS),--walks $(WALKS))

# run each block's shortest bench, the lane and the model at the crossed corners, two ngspice runs at once
# (too long for CI)
.PHONY: crossings
crossings: all
	$(PYTHON) tools/crossings.py --dir build/crossings

# run every sign-off bench at tt and ss with doubled wire loads and write doc/wire-load.md (hours, outside CI)
.PHONY: wire2x
wire2x: all
	$(PYTHON) tools/wire2x.py $(if $(BENCHES),--bench $(BENCHES)) $(if $(REFERENCE),--reference $(REFERENCE)) \
		$(if $(REFERENCE_NAME),--reference-name "$(REFERENCE_NAME)") $(if $(REPORT_ONLY),--report-only)

# run the model bench at ss and draw its bathtub into doc/plots (too long for CI); RUN= draws from a finished run
.PHONY: bathtub
BATHTUB_OUT := build/bathtub/model_ss
bathtub: all
	$(if $(RUN),,PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/coulane.toml model --corner ss --out $(BATHTUB_OUT) -j 2 || \
		echo "bathtub: the sign-off run reported a failure, the plot checks its budget")
	$(PYTHON) budget/bathtub_plot.py --run $(or $(RUN),$(BATHTUB_OUT)/spec/model/ss) \
		--label "model, signoff sim model --corner ss, run $(or $(RUN),$(BATHTUB_OUT))" --out doc/plots/bathtub_ss.png

# place and route the three logic blocks and time them at the slow and fast library corners
.PHONY: flow layout-plot
flow: $(VENV)/done
	$(PYTHON) flow/flow.py $(if $(BLOCKS),$(BLOCKS))

# draw the routed blocks of the last flow run side by side into doc/plots/layout.png
layout-plot:
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	$$PYTHON_EXE flow/plot_layout.py
