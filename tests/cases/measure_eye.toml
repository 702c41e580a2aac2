# Eye cases
#
# The waveform is PRBS7 NRZ with a linear edge of r UI at the start of every
# bit. After the edge, bit i holds L(i) = A*b(i) + h*(2*b(i-1) - 1) (a post-cursor
# h) and then moves linearly by p*(2*b(i+1) - 1) towards the next bit
# (a pre-cursor p), so the opening is largest at the end of the edge.
#
# Height at x = r UI into the bit: min one (A - h) minus max zero (h) = A - 2h.
# Threshold there: A/2 (plus any offset).
# The worst one rises from p - h to A - h and the worst zero falls from
# A + h - p to h, and both cross A/2 at a fraction s1 = (A/2 + h - p)/(A - p)
# of the edge. The worst one falling to the next zero starts at A - h - p and
# the worst zero rising starts at h + p, and both cross A/2 at
# s2 = (A/2 - h - p)/(A - 2h - p) into the next edge. The eye is open from
# r*s1 to 1 + r*s2, so width = 1 - r*(s1 - s2).
#
# Base case: A = 0.2, h = 0.05, p = 0.02, r = 0.75
#   height 0.1 V, threshold 0.1 V, s1 = 0.13/0.18, s2 = 0.03/0.08 = 0.375,
#   width = 1 - 0.75*(0.722222 - 0.375) = 0.7395833 UI.
# A shift of the waveform by k/64 UI moves the best phase by k/64 and leaves
# height and width alone. A shift of -0.75 UI puts the peak on the first phase
# and +15/64 UI on the last.
# Closed case: h = 0.12 gives height A - 2h = -0.04 V and no width.

[defaults]
ui = 62.5e-12
bits = 140
seed = 1
phases = 64
high = 0.2
edge_ui = 0.75

[[case]]
name = "base"
post = 0.05
pre = 0.02
height = 0.1
width = 0.7395833333
best_phase = 0.75
threshold = 0.1

[[case]]
name = "shift_minus_quarter"
post = 0.05
pre = 0.02
shift_ui = -0.25
height = 0.1
width = 0.7395833333
best_phase = 0.5
threshold = 0.1

[[case]]
name = "peak_on_first_phase"
post = 0.05
pre = 0.02
shift_ui = -0.75
height = 0.1
width = 0.7395833333
best_phase = 0.0
threshold = 0.1

[[case]]
name = "peak_on_last_phase"
post = 0.05
pre = 0.02
shift_ui = 0.234375
height = 0.1
width = 0.7395833333
best_phase = 0.984375
threshold = 0.1

[[case]]
name = "offset_50mv"
post = 0.05
pre = 0.02
offset = 0.05
height = 0.1
width = 0.7395833333
best_phase = 0.75
threshold = 0.15

# h = 0.02, p = 0.01: s1 = 0.11/0.19, s2 = 0.07/0.15, width = 1 - 0.75*(0.578947 - 0.466667)
[[case]]
name = "small_isi"
post = 0.02
pre = 0.01
height = 0.16
width = 0.9157894737
best_phase = 0.75
threshold = 0.1

[[case]]
name = "closed"
post = 0.12
pre = 0.02
height = -0.04
width = 0.0
best_phase = 0.75
threshold = 0.1

[[bad]]
name = "empty_bits"
post = 0.05
pre = 0.02
bits = 0

[[bad]]
name = "all_ones"
post = 0.05
pre = 0.02
all_ones = true

[[bad]]
name = "bits_beyond_record"
post = 0.05
pre = 0.02
extra_bits = 4

[[bad]]
name = "zero_ui"
post = 0.05
pre = 0.02
ui_override = 0.0
