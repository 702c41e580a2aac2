# Timing repair that leaves what it cannot mend to the timing report

# The stock repair stops the flow with RSZ-0060 once it has inserted its most buffers. The bench reads
# the routed block's slacks, so such a block is routed on and reported with the slack that is left.
if { [info commands stock_repair_timing_helper] == "" } {
  rename repair_timing_helper stock_repair_timing_helper
  proc repair_timing_helper { args } {
    if { [catch { stock_repair_timing_helper {*}$args } message] } {
      if { ![string match "*RSZ-0060*" $message] && ![string match "*Max buffer count*" $message] } {
        error $message
      }
      puts "coulane: the timing repair reached its buffer limit ($message); the routed block's report gives the slack left"
    }
  }
}
