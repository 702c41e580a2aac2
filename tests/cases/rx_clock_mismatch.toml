# Known answers for the RX clock mismatch bench's measurements

# Control node falling through the target once, by 0.2 V a millivolt
[[balance]]
name = "crossing_at_plus_12_mv"
crossing_mv = 12.0
slope_v_per_mv = -0.2
target = 0.34

[[balance]]
name = "crossing_at_minus_7_3_mv_rising"
crossing_mv = -7.3
slope_v_per_mv = 0.15
target = 0.30

# Two settled runs: CK high time in ps and loop offset in mV
[[gain]]
name = "plus_3_ps_for_30_mv"
high_reference = 61.8
high_shifted = 64.8
offset_reference = -1.0
offset_shifted = 29.0
expect_ps_per_mv = 0.1

[[gain]]
name = "minus_2_ps_for_20_mv"
high_reference = 62.0
high_shifted = 60.0
offset_reference = 4.0
offset_shifted = 24.0
expect_ps_per_mv = -0.1

# Predicted high times in ps; the worst error is from 62.5 ps
[[spread]]
name = "late_worst_first"
highs = [64.0, 61.5, 62.0, 63.0]
expect_worst = 1.5
expect_worst_index = 0
expect_mean = 62.625
expect_sigma = 1.1086778913041726

[[spread]]
name = "early_worst_last"
highs = [63.0, 62.0, 61.5, 60.4]
expect_worst = 2.1
expect_worst_index = 3
expect_mean = 61.725
expect_sigma = 1.081280105553907
