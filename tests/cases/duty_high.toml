# Clock records built by the test from these parameters; times in ps, levels in V

[[case]]
name = "short_high"
period = 125.0
high = 39.0
edge = 20.0
swing = 0.665
cycles = 20
expect_high = 39.0

[[case]]
name = "long_high"
period = 125.0
high = 86.0
edge = 25.0
swing = 0.7
cycles = 20
expect_high = 86.0

[[case]]
name = "half_period"
period = 125.0
high = 62.5
edge = 15.0
swing = 0.735
cycles = 12
expect_high = 62.5

[[worst]]
name = "high_last"
values = [61.0, 63.0, 66.5]
target = 62.5
expect_error = 4.0
expect_value = 66.5

[[worst]]
name = "high_first"
values = [66.5, 63.0, 61.0]
target = 62.5
expect_error = 4.0
expect_value = 66.5

[[worst]]
name = "low_last"
values = [64.0, 62.0, 57.5]
target = 62.5
expect_error = 5.0
expect_value = 57.5

[[worst]]
name = "low_first"
values = [57.5, 62.0, 64.0]
target = 62.5
expect_error = 5.0
expect_value = 57.5

# High times that approach the final value as final + step * ratio^k, one a period
[[settle]]
name = "decay"
period = 125.0
final = 62.5
step = -23.0
ratio = 0.9
cycles = 160
tolerance = 1.0
window = 16
# first k with 23 * 0.9^k <= 1 is 30, at 30 periods
expect_settle = 3750.0

[[settle]]
name = "overshoot"
period = 125.0
final = 62.5
step = 12.0
ratio = -0.8
cycles = 160
tolerance = 1.0
window = 16
# first k with 12 * 0.8^k <= 1 is 12
expect_settle = 1500.0

[[settle]]
name = "code_step"
period = 125.0
final = 62.5
step = -27.0
ratio = 0.95
cycles = 160
tolerance = 0.5
window = 12
# the last window's mean is 62.4896, and 27 * 0.95^k is within 0.5 of it from k = 78 on
expect_settle = 9750.0
