# Known answers for the TX bench's retimer window

[clock]
# CK rises (mid level) at first_edge + k * period and falls high_time later
period = 125e-12
first_edge = 300e-12
high_time = 50e-12
edge = 10e-12
vdd = 0.7
edges = 24
start = 200e-12

[even]
# mid-level crossing this long after each CK rising edge, in the cycles listed by toggles
delay = 40e-12
toggles = [0, 1, 2, 4, 5, 7, 8, 9, 11, 13, 14, 15, 17, 18, 20]

[odd]
delay = 70e-12
toggles = [0, 2, 3, 5, 6, 9, 10, 12, 14, 16, 19, 20]

[answer]
# odd sets the setup (125 - 70 ps), even the hold (40 ps)
setup = 55e-12
hold = 40e-12
tolerance = 0.2e-12
