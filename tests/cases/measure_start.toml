# Model agreement, worst pick and CK high time before the first compared bit
#
# |180.6 - 175.0| / 175.0 = 3.2 %; |175.0 - 180.6| / 180.6 = 3.1008 %; a doubled value is 100 % off.
# Farthest from 62.5 ps: 59.0 (3.5 away) beats 64.0 (1.5) and 66.0 (3.5, later) in either order.
# A clock of period 125 ps rising at 0, 125, ... and falling 60 ps later has a high time of 60 ps and a low
# time of 65 ps; with the edges swapped the measurement gives 65 ps.

[[error]]
name = "model_high"
value = 180.6
reference = 175.0
pct = 3.2

[[error]]
name = "model_low"
value = 175.0
reference = 180.6
pct = 3.100775193798

[[error]]
name = "doubled"
value = 350.0
reference = 175.0
pct = 100.0

[[worst]]
name = "low_first"
values = [59.0, 64.0]
target = 62.5
farthest = 59.0

[[worst]]
name = "low_last"
values = [64.0, 59.0]
target = 62.5
farthest = 59.0

[[worst]]
name = "equal_distance_first_wins"
values = [59.0, 66.0]
target = 62.5
farthest = 59.0

[[worst]]
name = "high_side"
values = [61.0, 66.5, 62.0]
target = 62.5
farthest = 66.5

[[clock]]
name = "high_60_of_125"
period = 125e-12
high = 60e-12
cycles = 12
instant = 1.0e-9
count = 4
expected = 60e-12
swapped = 65e-12

[[clock]]
name = "high_120_of_250"
period = 250e-12
high = 120e-12
cycles = 12
instant = 2.0e-9
count = 4
expected = 120e-12
swapped = 130e-12

# A clock whose high time steps from 50 to 70 ps at 1 ns: the cycles after the instant see only the later one
[[after]]
name = "step_at_1ns_after"
period = 125e-12
cycles = 24
step_at = 1.0e-9
before_high = 50e-12
after_high = 70e-12
instant = 1.0e-9
count = 8
expected = 70e-12
before_expected = 50e-12
