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
