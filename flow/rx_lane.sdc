# rx_lane constraints (ps)

# Load the port budget helper
source /opt/signoff/sdc.tcl

# Clocks
# The RX common dividers make the word clock from the 2 GHz clock, so every word clock edge follows a
# 2 GHz rising edge (the model's RX common dividers, word_phase).
create_clock -name clock_2g -period 500 [get_ports clock_2g]
create_generated_clock -name word_clock -source [get_ports clock_2g] -edges {1 3 5} [get_ports word_clock]
create_clock -name lane_clock_2g -period 500 [get_ports lane_clock_2g]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y \
  [delete_from_list [all_inputs] [get_ports {clock_2g word_clock lane_clock_2g}]]
set_load 2 [all_outputs]

# Budgets from the mean clock arrival at the registers
set word [at_mean_arrival word_clock]
set fast [at_mean_arrival clock_2g]

# Lane FIFO crossing
# The lane clock comes from the lane's own divider after deskew and is asynchronous to both common
# clocks. The FIFO restart puts 250 to 750 ps between each write and its read, so an entry must reach
# every read-side flop within 250 ps of its write. The write pointer samples are a synchroniser whose
# phase alone is used, so no crossing path has a hold check.
set_max_delay 250 -ignore_clock_latency -from [get_clocks lane_clock_2g] -to [get_clocks {clock_2g word_clock}]
set_false_path -hold -from [get_clocks lane_clock_2g] -to [get_clocks {clock_2g word_clock}]

# Deserialiser byte
# The deserialiser is clocked by the lane clock at the port, ahead of this block's tree. Its byte is
# valid from 127.7 ps before to 244.4 ps after that clock's rising edge, the shortest setup at ff and hold
# at ss (benches/rx_deserialiser/check_bytes.py, doc/notes/rx_deserialiser-lean.md).
set_input_delay -max 373 -clock lane_clock_2g [get_ports lane_byte*]
set_input_delay -min 244 -clock lane_clock_2g [get_ports lane_byte*]

# Lane settings and controls from rx_common, which delivers register settings, word reset and registered
# flags by 300 ps after the word clock, state decodes and target codes by 450 ps, word counter compares
# by 570 ps and the phase end by 600 ps, each plus 50 ps of wire to the sixteen lanes
set_input_delay 350 {*}$word [get_ports {word_reset lock_start_code* settle_words* dwell_words* long_order
  training delay_value set_delay sweep_code* phase_index*}]
set_input_delay 500 {*}$word [get_ports {align_search apply_centres clear_errors clear_search count_errors go
  lock_search phase_start refine slot_hop slot_restart sweep unlock go_code*}]
set_input_delay 620 {*}$word [get_ports {counting count_code* count_down dwell_end lock_step}]
set_input_delay 650 {*}$word [get_ports phase_end]

# 2 GHz signals from rx_common, which delivers fast_reset 170 ps after a rising edge and middle 200 ps
# after a falling edge, each plus 50 ps of wire. The middle flag is taken on the next falling edge.
set_input_delay 220 {*}$fast [get_ports fast_reset]
set_input_delay 250 {*}$fast -clock_fall [get_ports middle]

# Lane status to rx_common, which takes the registered flags and kept phases 300 ps after the word clock,
# the marker flag 400 ps and at_target 500 ps after it, each less 50 ps of wire. The first flow run of
# these constraints had the flags out by 217 ps, the kept phases by 162 ps and at_target by 398 ps at the
# slow corner (doc/notes/flow-timing.md). The marker flag comes from the word that the FIFO hands out on
# the same edge, so its path from the lane clock also falls under the FIFO crossing's bound below.
set_output_delay 750 {*}$word [get_ports {locked* has_errors* window_failed* refine_done clipped hopped
  aligned}]
set_output_delay 650 {*}$word [get_ports marker_now]
set_output_delay 750 {*}$word [get_ports kept_phase*]
set_output_delay 550 {*}$word [get_ports at_target]

# Register read: rx_common's lane select arrives 650 ps after the word clock into the lane's read
# register, which rx_common takes 300 ps after the next word clock, less 50 ps of wire (the first flow
# run had the register out by 138 ps)
set_input_delay 650 {*}$word [get_ports {read_select read_field*}]
set_output_delay 750 {*}$word [get_ports read_data*]

# Received words and the deskew range, a word-clock bus of the user's link layer, which needs them
# 400 ps before its edge
set_output_delay 400 {*}$word [get_ports {user_data* deskew_low* deskew_high*}]

# Codes and slip to the lane's analog blocks, which take them within the word clock
set_output_delay 0 {*}$word [get_ports {deskew_code* even_code* odd_code* slip}]

# Reset
# Reset asserts asynchronously and is released through the lane clock's two-flop synchroniser, which
# keeps a bound of one lane clock and no hold check.
set_input_delay 0 -clock lane_clock_2g [get_ports reset]
set_max_delay 500 -from [get_ports reset]
set_false_path -hold -from [get_ports reset]
