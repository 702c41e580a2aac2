# Routed block timing at one corner

# Load the routed block and the corner's libraries
foreach library $::env(COULANE_LIBRARIES) {
  read_liberty $library
}
read_db $::env(COULANE_ODB)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(COULANE_RCX_RULES)

# Read the committed constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(COULANE_SDC)
report_clock_properties

# Count the logic cells, leaving out fill, decap and tap cells
set cells 0
set cell_area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set die [$block getDieArea]
set core [$block getCoreArea]

# Write the figures, then the worst paths
set report [open $::env(COULANE_REPORT) w]
puts $report "coulane flow report"
puts $report "block $::env(COULANE_BLOCK)"
puts $report "corner $::env(COULANE_CORNER)"
puts $report "time_unit [sta::unit_scale_abbrev_suffix time]"
puts $report "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.2f" $cell_area]
puts $report [format "core_area_um2 %.2f" [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]]
puts $report [format "die_width_um %.3f" [ord::dbu_to_microns [$die dx]]]
puts $report [format "die_height_um %.3f" [ord::dbu_to_microns [$die dy]]]
puts $report "end"
close $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {fanout cap slew} -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators

# List every failing endpoint
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -slack_max 0 -digits 1
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -slack_max 0 -digits 1

# Keep the routed layout for the plot
if { [info exists ::env(COULANE_DEF)] } {
  write_def $::env(COULANE_DEF)
}
