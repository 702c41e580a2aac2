# Energy per bit cases
#
# (8.5 + (6 + 12) / 16) mW / 16 Gb/s = 9.625 mW / 16 Gb/s = 0.6015625 pJ
# (8.5 + 6 + 12) mW / 16 Gb/s = 26.5 mW / 16 Gb/s = 1.65625 pJ
# (10 + (4 + 4) / 8) mW / 8 Gb/s = 11 mW / 8 Gb/s = 1.375 pJ

[[case]]
name = "plan_figures"
data_lane_w = 8.5e-3
clock_lane_w = 6.0e-3
shared_w = 12.0e-3
shared_pj = 0.6015625
charged_pj = 1.65625

[[case]]
name = "eight_lanes_8g"
data_lane_w = 10.0e-3
clock_lane_w = 4.0e-3
shared_w = 4.0e-3
lanes = 8
bit_rate = 8.0e9
shared_pj = 1.375
charged_pj = 2.25

[[bad]]
name = "nan_data"
data_lane_w = "nan"
clock_lane_w = 6.0e-3
shared_w = 12.0e-3

[[bad]]
name = "negative_clock"
data_lane_w = 8.5e-3
clock_lane_w = -6.0e-3
shared_w = 12.0e-3

[[bad]]
name = "infinite_shared"
data_lane_w = 8.5e-3
clock_lane_w = 6.0e-3
shared_w = "inf"

[[bad]]
name = "text_power"
data_lane_w = "8.5 mW"
clock_lane_w = 6.0e-3
shared_w = 12.0e-3

[[bad]]
name = "zero_lanes"
data_lane_w = 8.5e-3
clock_lane_w = 6.0e-3
shared_w = 12.0e-3
lanes = 0

[[bad]]
name = "zero_bit_rate"
data_lane_w = 8.5e-3
clock_lane_w = 6.0e-3
shared_w = 12.0e-3
bit_rate = 0.0
