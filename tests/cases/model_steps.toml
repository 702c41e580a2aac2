# Known answers for the model's step extraction, deskew table, eye and parameter files

[steps]
ui = 62.5e-12
low = 0.004
high = 0.280
# linear edges, 0 to 100 %, rising slower than falling
rise_ramp = 30e-12
fall_ramp = 12e-12
# the waveform's bit 0 starts here, and its edges land this long after each bit boundary
t_bit0 = 1.0e-9
edge_delay = 50e-12
# odd-bit edges come this much later than even-bit edges
odd_shift = 3e-12
tolerance_v = 0.002
tolerance_s = 0.3e-12

[pad]
# the TX pad: levels, linear 0 to 100 % edges and the crossing phase they give from time 0
low = 0.010
high = 0.300
rise_ramp = 40e-12
fall_ramp = 20e-12
t_bit0 = 1.2e-9
edge_delay = 10e-12
# t_bit0 + edge_delay + (rise_ramp + fall_ramp) / 4, modulo 62.5 ps
victim_edge = 37.5e-12
# the edges' mean 20 to 80 % time over 0.6
edge = 30e-12
# an edge delay that puts the rising crossings 6 ps after a UI boundary and the falling ones 4 ps before
wrap_delay = 36e-12
wrap_edge = 1.0e-12
tolerance_s = 0.3e-12

[deskew_records]
# code: delay in ps; the delays pass two clock periods (250 ps) as at ss
delays = { 0 = 240.0, 1 = 243.0, 2 = 251.5, 4 = 262.0 }
period = 125e-12
# the first input edge crosses mid-level here, and each output edge takes 12 ps from 0 to 100 %
first_edge = 27.5e-12
ramp = 12e-12

[deskew]
# per-bit steps in ps and code 0's delay, a bend in ps times the square of the top two bits' value,
# and a check code moved off the rule by check_extra ps
weights = [1.0, 2.1, 4.0, 8.2, 16.0, 31.5, 64.4]
code0 = 180.0
bend = 1.5
check_extra = 0.5

[eye]
ui = 62.5e-12
amplitude = 0.25
low = 0.01
# linear edges starting at the step origin plus the lead, rise then fall times
rise_ramp = 20e-12
fall_ramp = 40e-12
lead = 40e-12
# isolated zeros stay below the threshold from the fall's crossing to the next rise's, 52.5 ps of 62.5
width_ui = 0.84
tolerance_ui = 0.02
tolerance_v = 0.001

[clock_path]
# delay of each clock path segment in ps, in path order from the 8 GHz source; the deskew line passes
# three periods and the channel nearly one, as at ss
# (line_in is the fixed delay before the line, where the lane has one)
segments = { tx_buffer = 42.0, tx_spine = 18.0, tx_pad = 31.0, rx_pad = 97.0, receiver = 58.0, spine_tap = 14.0, line_in = 85.0, line_out = 374.0, ck = 47.0, tx_4g = 36.0, tx_2g = 39.0, rx_4g = 33.0, rx_2g = 41.0 }
# the data channel and the deskew deck's code 0, each within a few ps of its clock segment
channel = 92.0
line = 369.0
period = 125e-12

[deskew_stops]
# first-edge delays of codes 0 and 127 in ps, as at ss, and the codes whose stops are checked
delays = { 0 = 384.0, 127 = 616.0 }
codes = [8, 64, 120]
first_edge = 90e-12

# Reference DAC of 3.5 mV a code settling on a step of 40 codes (140 mV); 0.5 mV is 0.4 % of the step.
[dac]
tau_ps = 5000.0
tolerance_v = 0.0005
