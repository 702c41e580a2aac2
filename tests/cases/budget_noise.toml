# Noise-run logs and clock jitter cases
#
# The slower edge sets the jitter: 6 mV over 20 mV/ps is 0.3 ps, whichever edge is slower.

[[log]]
name = "good"
text = "No. of Data Rows : 1\ninoise_total = 1.063053e+03\nonoise_total = 5.986983e-03\n"
noise = 5.986983e-03

[[bad_log]]
name = "missing"
text = "No. of Data Rows : 1\ninoise_total = 1.063053e+03\n"

[[bad_log]]
name = "garbled"
text = "inoise_total = 1.063053e+03\nonoise_total = 5.98x983e-03\n"

[[bad_log]]
name = "twice"
text = "onoise_total = 5.986983e-03\nonoise_total = 6.0e-03\n"

[[bad_log]]
name = "zero"
text = "onoise_total = 0.000000e+00\n"

[[jitter]]
name = "rising_slower"
noise = 6e-3
rising = 20e9
falling = 40e9
jitter = 0.3e-12

[[jitter]]
name = "falling_slower"
noise = 6e-3
rising = 40e9
falling = 20e9
jitter = 0.3e-12

# A trapezoid clock of 125 ps from 0 to 0.6 V that rises in 30 ps and falls in 15 ps
# crosses 0.3 V at 20 mV/ps rising and 40 mV/ps falling.
[edge]
period = 125e-12
high = 0.6
rise = 30e-12
fall = 15e-12
level = 0.3
rising = 20e9
falling = 40e9
