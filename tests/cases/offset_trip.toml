# Known answers for the offset bench's trip point on a synthetic slow ramp

[ramp]
period = 125e-12
reference = 0.100
start = -0.020
step = 0.001
cycles = 40
trip = 0.003
# q follows each decision this long after the rising clock edge
delay = 40e-12
supply = 0.7
# the trip lies between two ramp levels, so the answer is good to half a step
tolerance = 0.0006
