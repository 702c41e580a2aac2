# Known answers for the TX mismatch bench on synthetic records
#
# The data wave carries the bench's own stream between low and high with linear edges. Stream bit j
# starts latency + j*ui after the clock source starts, and each edge at an odd boundary comes shift later, so even bits last
# ui + shift and odd ones ui - shift, and the distortion is 2*shift. With shift_even the shift goes
# to the even boundaries instead, which swaps the sign. Rising edges come rise_lag later than falling
# ones, which must not move the result. With tail, each edge covers 1 - tail of the swing in edge and
# all of it in tail_time, so the correlation's start comes about 0.37 UI late, and the result must not
# move either.
#
# A centring case gives a guessed start offset UI away from the stream's true one and expects the
# start back within tolerance UI.
#
# The clock lane's wave is a trapezoid of period 125 ps whose high time at the middle of its swing is
# 62.5 ps + error. Its mean lies error/period of the swing above the middle, so at the mean the high
# time shrinks by 2*error*edge/period, and the answer is error*(1 - 2*edge/period).

[record]
step = 0.5e-12
low = 0.0
high = 0.35
edge = 12e-12
latency = 3.5e-10
clock_low = 0.0
clock_high = 0.34
clock_edge = 10e-12
clock_first = 1.0e-10
lane_clock_first = 82.5e-12
supply = 0.7
tolerance = 0.02e-12

[[pwd]]
name = "odd_late_1ps"
shift = 1.0e-12
rise_lag = 0.0
pwd = 2.0e-12

[[pwd]]
name = "odd_late_2ps"
shift = 2.0e-12
rise_lag = 0.0
pwd = 4.0e-12

[[pwd]]
name = "even_late_1ps"
shift = 1.0e-12
shift_even = true
rise_lag = 0.0
pwd = -2.0e-12

[[pwd]]
name = "odd_late_1ps_slow_rise"
shift = 1.0e-12
rise_lag = 3.0e-12
pwd = 2.0e-12

[[pwd]]
name = "odd_late_1ps_one_ui_later"
shift = 1.0e-12
rise_lag = 0.0
delay = 62.5e-12
pwd = 2.0e-12

[[pwd]]
name = "odd_late_1ps_slow_settling"
shift = 1.0e-12
rise_lag = 0.0
tail = 0.3
tail_time = 58e-12
pwd = 2.0e-12

[[duty]]
name = "high_1ps_long"
error = 1.0e-12
duty = 0.84e-12

[[duty]]
name = "high_2ps_long"
error = 2.0e-12
duty = 1.68e-12

[[duty]]
name = "high_1ps_short"
error = -1.0e-12
duty = -0.84e-12

[spread]
values = [0.5e-12, -3.0e-12, 2.0e-12, 1.0e-12]
mean = 0.125e-12
sigma = 2.1747e-12
worst = -3.0e-12

[[centring]]
name = "guess_late"
offset = 0.3
tolerance = 0.05

[[centring]]
name = "guess_early"
offset = -0.3
tolerance = 0.05
