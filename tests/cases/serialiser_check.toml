# Synthetic tx_serialiser run: one PRBS7 word every 500 ps into the bench, ck and ckb at 8 GHz,
# d0 and d1 carrying bit 2(j - lag_periods) and the next one in the window of the ck rise j.
vdd = 0.7
step = 1e-12
span = 20.5e-9
launch_time_word0 = 100e-12
ck_first_rise = 50e-12
ck_edge = 10e-12
lag_periods = 4
data_edge = 10e-12
data_lead = 40e-12
clock_4g_after_ck = 20e-12
clock_2g_after_4g = 15e-12
current_serialiser = -1.0e-3
pin_charge = 32e-15

[expected]
bits_compared_min = 256
latency_ps = 442.5
latency_spread_ps = 0.0
setup_margin_ps = 35.0
clock_4g_delay_ps = 20.0
clock_2g_delay_ps = 15.0
ck_rise_time_ps = 8.0
power_mw = 0.7
clock_pin_power_mw = 0.0042
