# coulane logic block on the asap7 platform

export PLATFORM = asap7
export DESIGN_NAME = $(BLOCK)
export DESIGN_NICKNAME = $(BLOCK)
export VERILOG_FILES = $(COULANE_ROOT)/rtl/coulane_pkg.sv \
	$(filter-out $(COULANE_ROOT)/rtl/coulane_pkg.sv,$(sort $(wildcard $(COULANE_ROOT)/rtl/*.sv)))
export SDC_FILE = $(COULANE_ROOT)/flow/$(BLOCK).sdc
export SYNTH_HDL_FRONTEND = slang

# Leave adders to abc. The platform's adder cells chain the 32-bit word counter's carry through 32 half adders.
export ADDER_MAP_FILE =

# Map against 200 ps rather than the 500 ps period that the flow reads from the SDC. abc sees neither the
# port budgets nor the 250 ps bound of the lane FIFO crossing. Together with the budgets of the second
# attempt this cut the cells by 2 to 5 %, but the chains of four and five OR gates in rx_common's
# sequencer stayed as they were (doc/notes/flow-timing.md), so the setting is not what closed any path.
export ABC_CLOCK_PERIOD_IN_PS = 200

# Buffer the inputs only. An output leaves from its last gate, and the repair buffers any output that
# needs it; a buffer on every output cost the serialiser bytes 26 ps of their 250 ps.
export BUFFER_PORTS_ARGS = -inputs

# Synthesise at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY ?= 0.55

# Repair after the tree, once the port budgets follow it. The flow drops SDC_FILE before that step,
# so the constraints go under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COULANE_ROOT)/flow/post_cts.tcl
export COULANE_SDC = $(SDC_FILE)
export PRE_GLOBAL_ROUTE_TCL = $(COULANE_ROOT)/flow/repair.tcl
export SETUP_SLACK_MARGIN ?= 10
export HOLD_SLACK_MARGIN ?= 10

# Leave out what the bench does not read
export SKIP_REPORT_METRICS = 1
export SKIP_LAST_GASP = 1
