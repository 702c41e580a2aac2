# Known answers for the selector testbench's measurement

[wave]
# out and outb swing between low and high with linear edges centred on each bit boundary. Each
# rising edge of out comes `shift` late and each falling edge `shift` early, so the differential
# crossings spread over 2 * shift and the eye is 1 - 2 * shift / UI wide.
low = 0.2
high = 0.68
rise = 20e-12
fall = 10e-12
shift = 3e-12
step = 0.25e-12
supply_a = -1.1e-3
vdd = 0.7
# A bump of 30 mV on outb in the middle of the first run of four ones after 4 ns, and of 10 mV in a later
# run of three ones, is the ripple.
bumps = [0.030, 0.010]

[answer]
eye_width_ui = 0.904
swing_mv = 480.0
high_v = 0.68
low_v = 0.2
ripple_mv = 30.0
rise_ps = 12.0
fall_ps = 6.0
power_mw = 0.77
# whole slots between the 3 ns start and one UI before the record ends
bits_measured = 129

[clock]
# The clock-pair gates swing around 0.5 V in antiphase at 8 GHz; at their crossings branch0 carries
# half of its peak and branch1 0.4 of its peak.
peak_a = 0.8e-3
share = 0.4
# bias0 settles with 100 mV and 0.5 ns from the clock's start, bias1 with 100 mV and 0.25 ns; the
# period means leave 5 mV last in the period that ends at 1.5 ns.
settle_ns = 1.5
