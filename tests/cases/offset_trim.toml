# Known answers for the offset bench's trim rule

[dac]
# an ideal DAC of 3.5 mV a code from 0 V
step = 0.0035

[[case]]
name = "centred"
low = 0.060
high = 0.2095
offset = 0.0
window = [18, 59]
code = 38
failed = false

[[case]]
name = "positive offset moves the window down"
low = 0.060
high = 0.2095
offset = 0.014
window = [14, 55]
code = 34
failed = false

[[case]]
name = "negative offset moves the window up"
low = 0.060
high = 0.2095
offset = -0.014
window = [22, 63]
code = 42
failed = false

[[case]]
name = "window touches code 0"
low = 0.060
high = 0.2095
offset = 0.070
window = [0, 39]
code = 19
failed = true

[[case]]
name = "window touches code 127"
low = 0.060
high = 0.2095
offset = -0.300
window = [103, 127]
code = 115
failed = true

[[case]]
name = "empty window"
low = 0.060
high = 0.062
offset = 0.0
failed = true

[worst]
# the value of largest magnitude, with its sign, in both orders
values = [0.0015, -0.0025, 0.0007]
answer = -0.0025

[bisect]
# distance of the nominal DAC from the drawn one: what mismatch gave, and far beyond it
small_shift = 3e-6
large_shift = 0.010
# codes solved a slicer: both edges bracketed at once from the nominal guess, and seven
# bisection steps an edge plus the guess otherwise
warm_points = 4
most_points = 18
# codes solved a slicer for the settled, up and down windows together when the nominal guess brackets
# every edge: the codes either side of two edges in each, some of them shared
warm_search_points = 12
