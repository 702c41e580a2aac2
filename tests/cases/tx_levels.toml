# Known answers for the TX bench's run levels

[staircase]
# Each bit is flat; a one sits at high + step * (its place in the run), a zero at low - step * place.
ui = 62.5e-12
t_first = 0.2e-9
high = 0.3
low = 0.05
step = 0.01
# runs: 5 zeros, 6 ones, 4 zeros, 4 ones, 5 zeros, then single bits that are too short to count
bits = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 0]
last = [0.34, 0.01]
middle = [0.315, 0.03]
tolerance = 1e-6
