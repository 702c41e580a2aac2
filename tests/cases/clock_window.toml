# CK high time in ps and pulses lost or added, for each steady case of the lane divider clock window

[[window]]
name = "closed_both_sides"
cases = [[40.0, 3], [45.0, 0], [50.0, 0], [62.0, 0], [70.0, 0], [80.0, 2]]
low = 45.0
high = 70.0
failed = 2

[[window]]
name = "kept_case_beyond_a_failure"
cases = [[30.0, 0], [35.0, 1], [50.0, 0], [61.0, 0], [75.0, 1], [85.0, 0]]
low = 50.0
high = 61.0
failed = 2

[[window]]
name = "open_at_the_top"
cases = [[52.0, 1], [57.0, 0], [63.0, 0], [90.0, 0]]
low = 57.0
high = 90.0
failed = 1

[[bad_window]]
name = "nominal_loses"
cases = [[40.0, 0], [62.5, 1], [80.0, 0]]

[[bad_window]]
name = "empty"
cases = []

# Synthetic records: CK at 8 GHz with this high time from 50 ps on, the divider's 2 GHz rising edges every four periods,
# with whole periods added to the listed gaps (a positive count loses pulses, a negative one adds them), or none;
# a stopped divider loses the 24 CK pulses that start from 1 to 4 ns

[[wave]]
name = "clean"
ck_high = 55.0
gaps = {}
lost = 0
added = 0

[[wave]]
name = "one_lost"
ck_high = 70.0
gaps = {3 = 1}
lost = 1
added = 0

[[wave]]
name = "two_lost_one_added"
ck_high = 48.0
gaps = {2 = 2, 3 = -1}
lost = 2
added = 1

[[wave]]
name = "stopped"
ck_high = 75.0
stopped = true
lost = 24
added = 0
