# Budget cases
#
# The slicer input is PRBS7 NRZ between 0 and A = 0.2 V, flat within each bit. A
# rising edge into a bit crosses A/2 at d_r after the bit's nominal start and
# ramps linearly over t_r, a falling edge crosses at d_f and ramps over t_f. Each
# bit's step origin is written 40 ps before its nominal start, as the model does.
#
# The threshold is A/2. The eye opens at the later crossing, max(d_r, d_f), and
# closes one UI after the earlier one, 62.5 ps + min(d_r, d_f). The eye's slope at
# each edge is A over the ramp time of the edge that sets it.
# Each edge's sigma is sqrt(sj^2 + (sv / slope)^2), and with q = 7.03448 at 1e-12
#   left_ber  = left + q * sigma_left
#   right_ber = right - q * sigma_right
#   margin    = right_ber - left_ber
#
# late_rise: left 5 ps at 10 mV/ps, right 57.5 ps at 5 mV/ps,
#   sigma_left = sqrt(1 + 1) = 1.41421 ps, sigma_right = sqrt(1 + 4) = 2.23607 ps,
#   left_ber 14.9483 ps, right_ber 41.7704 ps, margin 26.8221 ps = 0.429154 UI.
# late_rise_slow_left is the same eye with the slopes exchanged:
#   left_ber 20.7296 ps, right_ber 47.5517 ps, same margin.
# jitter_only: sj = 2 ps, sv = 0, margin 52.5 - 2 * 7.03448 * 2 = 24.3621 ps = 0.389793 UI.
# noise_only: sj = 0, sv = 10 mV on 10 mV/ps at both edges, sigma 1 ps,
#   margin 52.5 - 2 * 7.03448 = 38.4310 ps = 0.614897 UI.
# off_centre: rising at +8 ps, falling at +2 ps, both 20 ps ramps, sj = 1 ps, sv = 0,
#   left 8 ps, right 64.5 ps, left_ber 15.0345, right_ber 57.4655, margin 0.678897 UI.
# The bathtub 3 sigma inside the left edge is Q(3) = 1.34990e-3 plus a far tail.

[defaults]
ui = 62.5e-12
lead = 40e-12
bits = 300
seed = 1
high = 0.2

[[case]]
name = "late_rise"
rise_cross = 5e-12
rise_time = 20e-12
fall_cross = -5e-12
fall_time = 40e-12
jitter = 1e-12
noise = 10e-3
left = 5e-12
right = 57.5e-12
left_slope = 10e9
right_slope = 5e9
left_ber = 14.9483e-12
right_ber = 41.7704e-12
margin_ui = 0.429154

[[case]]
name = "late_rise_slow_left"
rise_cross = 5e-12
rise_time = 40e-12
fall_cross = -5e-12
fall_time = 20e-12
jitter = 1e-12
noise = 10e-3
left = 5e-12
right = 57.5e-12
left_slope = 5e9
right_slope = 10e9
left_ber = 20.7296e-12
right_ber = 47.5517e-12
margin_ui = 0.429154

[[case]]
name = "late_fall"
rise_cross = -5e-12
rise_time = 40e-12
fall_cross = 5e-12
fall_time = 20e-12
jitter = 1e-12
noise = 10e-3
left = 5e-12
right = 57.5e-12
left_slope = 10e9
right_slope = 5e9
left_ber = 14.9483e-12
right_ber = 41.7704e-12
margin_ui = 0.429154

[[case]]
name = "jitter_only"
rise_cross = 5e-12
rise_time = 20e-12
fall_cross = -5e-12
fall_time = 40e-12
jitter = 2e-12
noise = 0.0
left = 5e-12
right = 57.5e-12
left_slope = 10e9
right_slope = 5e9
left_ber = 19.0690e-12
right_ber = 43.4310e-12
margin_ui = 0.389793

[[case]]
name = "noise_only"
rise_cross = 5e-12
rise_time = 20e-12
fall_cross = -5e-12
fall_time = 20e-12
jitter = 0.0
noise = 10e-3
left = 5e-12
right = 57.5e-12
left_slope = 10e9
right_slope = 10e9
left_ber = 12.0345e-12
right_ber = 50.4655e-12
margin_ui = 0.614897

[[case]]
name = "off_centre"
rise_cross = 8e-12
rise_time = 20e-12
fall_cross = 2e-12
fall_time = 20e-12
jitter = 1e-12
noise = 0.0
left = 8e-12
right = 64.5e-12
left_slope = 10e9
right_slope = 10e9
left_ber = 15.0345e-12
right_ber = 57.4655e-12
margin_ui = 0.678897
