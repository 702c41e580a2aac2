# Known answers for the offset bench's reference search with the DAC's dynamics, on an ideal DAC of
# 3.5 mV a code from 0 V

[dac]
step = 0.0035
# a time constant short enough to leave the DAC settled at every counted decision
settled_tau = 1e-12
tau = 6.4e-9

[lag]
# Lag of the reference behind its code in the middle of a sweep, in codes, at the first and the last
# counted decision. With e = exp(-4 ns / tau), the reference trails by e / (1 - e) codes at the end of a
# dwell in steady state, and by 1 / (1 - e) times exp(-1 ns / tau) codes at its first counted decision.
code = 30
first = 1.8405
last = 1.1517
tolerance = 0.001
# the hold at code 0 leaves this share of the lock code's level, exp(-64 ns / tau)
hold_share = 4.54e-5

# Every edge of these cases lies at least 0.34 of a code from the nearest level at 6.4 ns, so a change
# of the time constant by a factor of 2, a swapped sweep or a lag of the wrong sign moves a window.
[[case]]
name = "odd settled window, small positive offset"
low = 0.060
high = 0.2095
offset = 0.0018
settled = [17, 59]
settled_code = 38
up = [19, 60]
down = [16, 57]
code = 38
double_tau_up = [21, 62]
double_tau_down = [14, 55]

[[case]]
name = "odd settled window, small negative offset"
low = 0.060
high = 0.2095
offset = -0.0017
settled = [18, 60]
settled_code = 39
up = [20, 61]
down = [17, 58]
code = 39
double_tau_up = [22, 63]
double_tau_down = [15, 56]

[[case]]
name = "odd settled window, large positive offset"
low = 0.060
high = 0.2095
offset = 0.0193
settled = [12, 54]
settled_code = 33
up = [14, 55]
down = [11, 52]
code = 33
double_tau_up = [16, 57]
double_tau_down = [9, 50]

# The mean of the four edges rounds half up, so on a settled window of even length it lands one code
# above the settled rule, which rounds the centre down.
[[even]]
name = "centred"
low = 0.060
high = 0.2095
offset = 0.0
settled = [18, 59]
settled_code = 38
code = 39

[[even]]
name = "tt eye"
low = 0.060
high = 0.230
offset = 0.0
settled = [18, 65]
settled_code = 41
code = 42

[[flagged]]
name = "window touches code 0"
low = 0.060
high = 0.2095
offset = 0.070
touches = 0

[[flagged]]
name = "window touches code 127"
low = 0.060
high = 0.2095
offset = -0.300
touches = 127

[[flagged]]
name = "empty window"
low = 0.060
high = 0.062
offset = 0.0

[tie]
# codes 38 and 39 read above the high level, which splits the centred window into two runs of 20
low = 0.060
high = 0.2095
offset = 0.0
raised = [38, 39]
raised_level = 0.300
up = [18, 37]
down = [40, 59]
code = 39
