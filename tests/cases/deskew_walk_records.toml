# Walk records built by the test: a lane clock CK delayed from the input, CKB its complement and the
# lane divider's output from CK's own crossings; times in ps, levels as shares of the supply

[[case]]
name = "clean"
delay = 180.0
high = 60.0
missing = []
runts = []
expect = { ck = [0, 0], ckb = [0, 0], divider = [0, 0] }
expect_lost = 0
expect_added = 0

[[case]]
name = "one_missing_pulse"
delay = 140.0
high = 58.0
missing = [12]
runts = []
expect = { ck = [1, 0], ckb = [1, 0], divider = [1, 0] }
expect_lost = 3
expect_added = 0

[[case]]
name = "two_missing_pulses"
delay = 95.0
high = 62.0
missing = [15, 16]
runts = []
expect = { ck = [2, 0], ckb = [2, 0], divider = [2, 0] }
expect_lost = 6
expect_added = 0

[[case]]
# A runt that crosses mid-supply in CK's low phase is one added pulse on CK and on the divider, and it
# splits CKB's high phase in two
name = "added_runt"
delay = 120.0
high = 60.0
missing = []
runts = [{ pulse = 10, offset = 85.0, width = 14.0, peak = 0.8 }]
expect = { ck = [0, 1], ckb = [0, 1], divider = [0, 1] }
expect_lost = 0
expect_added = 3

[[case]]
# A runt that peaks at 0.4 of the supply stays below mid-supply, so nothing counts it. A threshold at a
# quarter of the supply would count it as an added pulse.
name = "runt_below_threshold"
delay = 120.0
high = 60.0
missing = []
runts = [{ pulse = 10, offset = 85.0, width = 14.0, peak = 0.4 }]
expect = { ck = [0, 0], ckb = [0, 0], divider = [0, 0] }
expect_lost = 0
expect_added = 0

[[case]]
# One CK pulse narrowed after the step from 63 to 64 and one widened after the step back. Each carry's range
# takes the pulses that start in the word after its step.
name = "carries_reshaped"
delay = 130.0
high = 61.0
missing = []
runts = []
reshaped = [{ pulse = 5, high = 40.0 }, { pulse = 14, high = 84.0 }]
expect = { ck = [0, 0], ckb = [0, 0], divider = [0, 0] }
expect_lost = 0
expect_added = 0
carries = [[63, 64, 40.0, 61.0], [64, 63, 61.0, 84.0]]

[[change]]
# Largest CK high time change from cycle to cycle, in both orders; ps
name = "fall_largest"
highs = [60.0, 50.0, 52.0, 55.0]
expect = 10.0

[[change]]
name = "rise_largest"
highs = [55.0, 52.0, 50.0, 60.0]
expect = 10.0

[[change]]
name = "small_steps"
highs = [60.0, 61.5, 60.75, 60.0]
expect = 1.5

[[carry]]
# Steps, counted from 1, on which more than one code bit changes
name = "upper_carry"
low = 62
high = 65
expect = [2, 5]

[[carry]]
name = "top_carry"
low = 94
high = 97
expect = [2, 5]

[[carry]]
name = "low_codes"
low = 0
high = 4
expect = [2, 4, 5, 7]

[[range]]
# Shortest and longest CK high time of the pulses that start in a span; ps
name = "narrow_first"
starts = [100.0, 225.0, 350.0, 475.0, 600.0]
highs = [70.0, 40.0, 62.0, 80.0, 30.0]
first = 200.0
last = 500.0
expect = [40.0, 80.0]

[[range]]
name = "wide_first"
starts = [100.0, 225.0, 350.0, 475.0, 600.0]
highs = [30.0, 80.0, 62.0, 40.0, 70.0]
first = 200.0
last = 500.0
expect = [40.0, 80.0]

[[range]]
name = "start_on_the_edges"
starts = [200.0, 325.0, 450.0]
highs = [50.0, 60.0, 70.0]
first = 200.0
last = 450.0
expect = [50.0, 60.0]

[[margin]]
# Margin from the nearer edge of the kept window; ps
name = "low_edge_nearer"
shortest = 35.0
longest = 80.0
window = [32.0, 92.0]
expect = 3.0

[[margin]]
name = "high_edge_nearer"
shortest = 45.0
longest = 88.0
window = [32.0, 92.0]
expect = 4.0

[[margin]]
name = "outside"
shortest = 28.0
longest = 70.0
window = [32.0, 92.0]
expect = -4.0
