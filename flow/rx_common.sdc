# rx_common constraints (ps)

# Load the port budget helper
source /opt/signoff/sdc.tcl

# Clocks
# The RX common dividers make the word clock from the 2 GHz clock, so every word clock edge follows a
# 2 GHz rising edge (the model's RX common dividers, word_phase).
create_clock -name clock_2g -period 500 [get_ports clock_2g]
create_generated_clock -name word_clock -source [get_ports clock_2g] -edges {1 3 5} [get_ports word_clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [delete_from_list [all_inputs] [get_ports {clock_2g word_clock}]]
set_load 2 [all_outputs]

# Budgets from the mean clock arrival at the registers
set word [at_mean_arrival word_clock]
set fast [at_mean_arrival clock_2g]

# Register interface, a word-clock bus whose host launches within 400 ps of its edge and needs 400 ps
# before the next one
set_input_delay 400 {*}$word [get_ports {reg_address* reg_write reg_write_data*}]
set_output_delay 400 {*}$word [get_ports reg_read_data*]

# Idle request and link status, a word-clock bus of the user's link layer with the same 400 ps each side
set_input_delay 400 {*}$word [get_ports idle_request]
set_output_delay 400 {*}$word [get_ports {user_valid link_active link_failed failed_lane* failed_slicer}]

# Slicer enables, which the slicers take within the word clock
set_output_delay 0 {*}$word [get_ports slicer_enable*]

# Lane settings and controls, split by the depth of logic behind them on each side. Each leaves here by
# the time given and has 50 ps of wire to the sixteen lanes (rx_lane.sdc takes each at that sum).
# Register settings, word reset and registered flags leave by 300 ps.
set_output_delay 700 {*}$word [get_ports {word_reset lock_start_code* settle_words* dwell_words* long_order
  training delay_value* set_delay sweep_code* phase_index*}]

# State decodes of the sequencer leave by 450 ps
set_output_delay 550 {*}$word [get_ports {align_search apply_centres clear_errors clear_search count_errors go
  lock_search phase_start refine slot_hop slot_restart sweep unlock}]

# Word counter compares leave by 570 ps, and the phase end by 600 ps
set_output_delay 430 {*}$word [get_ports {counting count_code* count_down dwell_end lock_step}]
set_output_delay 400 {*}$word [get_ports phase_end]

# Target codes pass the kept phases from the lanes straight through, and leave by 450 ps
set_output_delay 550 {*}$word [get_ports go_code*]

# Lane status, which rx_lane delivers from registers by 250 ps, the marker flag by 350 ps and at_target
# by 450 ps, each plus 50 ps of wire (rx_lane.sdc holds the lane to these)
set_input_delay 300 {*}$word [get_ports {locked* has_errors* window_failed* refine_done* clipped* hopped*
  aligned* kept_phase*}]
set_input_delay 400 {*}$word [get_ports marker_now*]
set_input_delay 500 {*}$word [get_ports at_target*]

# 2 GHz signals to the lanes. rx_lane takes fast_reset 220 ps after a rising edge and middle 250 ps after
# a falling edge, at its next falling edge, each less 50 ps of wire.
set_output_delay 330 {*}$fast [get_ports fast_reset]
set_output_delay 300 {*}$fast -clock_fall [get_ports middle]

# Register read through the lanes: the lane select leaves here by 600 ps for the lanes' read registers,
# each lane delivers its register by 250 ps after the next word clock, and 50 ps of wire lies each way
# (rx_lane.sdc holds the lane to these)
set_output_delay 400 {*}$word [get_ports {read_select* read_field*}]
set_input_delay 300 {*}$word [get_ports lane_read_data*]

# Sideband to the TX chiplet, taken there by a two-flop synchroniser
set_output_delay 0 {*}$word [get_ports sideband_out*]

# Asynchronous inputs
# The sideband comes from the TX chiplet's own word clock and passes two flops here, and reset asserts
# asynchronously and is released through each domain's two-flop synchroniser. Each keeps a bound of one
# word clock to its first flops and no hold check.
set_input_delay 0 {*}$word [get_ports {sideband_in* reset}]
set_max_delay 1000 -from [get_ports {sideband_in* reset}]
set_false_path -hold -from [get_ports {sideband_in* reset}]
