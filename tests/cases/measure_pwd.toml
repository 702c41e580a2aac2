# Pulse-width distortion cases
#
# The waveform is PRBS7 NRZ between 0 and 0.5 V with linear edges. The edge at
# boundary k starts at t_first + delay + k*UI + d*(k odd), so even bits last
# UI + d and odd bits UI - d, and the distortion is (UI + d) - (UI - d) = 2d.
# Rise/fall asymmetry moves every rising edge by +a and every falling one by -a,
# or gives the two polarities different edge times (30 ps rising and 8 ps
# falling, crossing 0.15 V 9 ps and 5.6 ps after the edge starts), which moves
# each polarity's crossings by a constant. Neither may change the result, although
# the first 127 bits of PRBS7 hold 10 rising edges at even boundaries and 22
# at odd ones (18 and 13 falling).
# Moving t_first one UI later turns even bits into odd ones and flips the sign.

[defaults]
ui = 62.5e-12
bits = 127
seed = 1
low = 0.0
high = 0.5
threshold = 0.25
rise_time = 15.0e-12
fall_time = 15.0e-12
delay = 0.0

[[case]]
name = "even_long_1ps"
d = 1.0e-12
pwd = 2.0e-12

[[case]]
name = "odd_long_1ps"
d = -1.0e-12
pwd = -2.0e-12

[[case]]
name = "even_long_3ps"
d = 3.0e-12
pwd = 6.0e-12

[[case]]
name = "rise_late_fall_early"
d = 1.0e-12
a = 4.0e-12
pwd = 2.0e-12

[[case]]
name = "rise_early_fall_late"
d = -1.5e-12
a = -4.0e-12
pwd = -3.0e-12

[[case]]
name = "slow_rise_fast_fall"
d = 1.0e-12
rise_time = 30.0e-12
fall_time = 8.0e-12
threshold = 0.15
pwd = 2.0e-12

[[case]]
name = "path_delay"
d = 1.0e-12
a = 2.0e-12
delay = 6.0e-12
pwd = 2.0e-12

# Crossings ahead of their nominal boundaries, all of them and then only the
# falling ones (each edge crosses the threshold 7.5 ps after it starts)
[[case]]
name = "crossings_early"
d = 1.0e-12
a = 2.0e-12
delay = -14.0e-12
pwd = 2.0e-12

[[case]]
name = "crossings_straddle"
d = -1.0e-12
a = 4.0e-12
delay = -7.5e-12
pwd = -2.0e-12

[[case]]
name = "t_first_one_ui_late"
d = 1.0e-12
first_shift_ui = 1
pwd = -2.0e-12

[[case]]
name = "no_distortion"
d = 0.0
a = 3.0e-12
pwd = 0.0

[[bad]]
name = "clock_1010"
d = 1.0e-12
pattern = "clock"

[[bad]]
name = "flat"
d = 1.0e-12
pattern = "flat"

[[bad]]
name = "single_rising_edge"
d = 1.0e-12
pattern = "step"

[[bad]]
name = "t_first_half_ui_off"
d = 1.0e-12
first_shift_ui = 0.5

[[bad]]
name = "zero_ui"
d = 1.0e-12
ui_override = 0.0
