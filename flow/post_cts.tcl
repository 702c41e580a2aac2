# Timing repair after the clock tree
source $::env(COULANE_ROOT)/flow/repair.tcl

# Read the constraints again against the built tree
set ::clock_tree_built 1
read_sdc $::env(COULANE_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
