# Bytes presented at clock_2g's rising edges, for the deserialiser's byte check.
# offset: serial bit of the first byte compared, at 1.6 ns; shift: bits moved by the slip;
# early_ps and late_ps: change times after the previous rising edge of data0..3 and data4..7;
# flip: [edge, bit] outputs sampled wrong, edges counted from 1.1 ns.

[[bytes]]
name = "clean"
offset = 18
shift = 2
early_ps = 260.0
late_ps = 300.0
errors = 0
setup_ps = 200.0
hold_ps = 260.0

[[bytes]]
name = "late_half_first"
offset = 21
shift = 2
early_ps = 300.0
late_ps = 260.0
errors = 0
setup_ps = 200.0
hold_ps = 260.0

[[bytes]]
name = "no_slip"
offset = 18
shift = 0
early_ps = 120.0
late_ps = 400.0
errors = 0
setup_ps = 100.0
hold_ps = 120.0

[[bytes]]
name = "two_wrong_bits"
offset = 16
shift = 2
early_ps = 260.0
late_ps = 300.0
flip = [[3, 5], [16, 0]]
errors = 2
setup_ps = 200.0
hold_ps = 260.0
