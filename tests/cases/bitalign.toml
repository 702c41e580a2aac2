# Known answers for bit alignment and edge timing

[locate]
ui = 62.5e-12
bits = 127
high = 0.2
edge = 15e-12
# start of bit 0 in each case, and the search window
starts = [1.30e-9, 1.3625e-9]
earliest = 1.0e-9
latest = 2.0e-9
tolerance = 7.9e-12

[edge_time]
# linear edges: 20 to 80 % of a ramp whose 0 to 100 % time is given
ramp = 20e-12
answer = 12e-12
tolerance = 0.3e-12
