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
