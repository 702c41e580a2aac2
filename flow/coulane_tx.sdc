# coulane_tx constraints (ps)

# Load the port budget helper
source /opt/signoff/sdc.tcl

# Clocks
# The TX dividers make the word clock from the 2 GHz clock, so every word clock edge follows a 2 GHz
# rising edge (tx_clocking, and the model's TX dividers).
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

# User interface, a word-clock bus of the user's link layer with the same 400 ps each side
set_input_delay 400 {*}$word [get_ports {user_data* user_valid}]
set_output_delay 400 {*}$word [get_ports user_ready]

# Serialiser bytes
# The serialiser's 8:4 stage takes the byte on the 2 GHz clock at the port, ahead of this block's tree, and
# needs it to change 0 to 250 ps after a rising edge (spice/tx_serialiser.spice).
set_output_delay -max 250 -clock clock_2g [get_ports lane_byte*]
set_output_delay -min 0 -clock clock_2g [get_ports lane_byte*]

# Lane clock gates latch the enable while the 8 GHz clock is low, so it may arrive anywhere in the word
set_output_delay 0 {*}$word [get_ports lane_clock_enable*]

# Sideband to the RX chiplet, taken there by a two-flop synchroniser
set_output_delay 0 {*}$word [get_ports sideband_out*]

# Asynchronous inputs
# The sideband comes from the RX chiplet's own word clock and passes two flops here, and reset asserts
# asynchronously and is released through each domain's two-flop synchroniser. Each keeps a bound of one
# word clock to its first flops and no hold check.
set_input_delay 0 {*}$word [get_ports {sideband_in* reset}]
set_max_delay 1000 -from [get_ports {sideband_in* reset}]
set_false_path -hold -from [get_ports {sideband_in* reset}]

# Gearbox load
# The gearbox loads a word only on the 2 GHz edge that coincides with the next word clock edge
# (word_edge), so every path from the word clock into it has a whole word clock.
set_multicycle_path -setup 2 -end -from [get_clocks word_clock] -rise_to [get_clocks clock_2g]
set_multicycle_path -hold 1 -end -from [get_clocks word_clock] -rise_to [get_clocks clock_2g]
