# Comparison at the found lag
#
# Inputs as in measure_compare.toml. The lag is found over min(len(sent), len(received) - max_lag) bits, and the
# errors are counted over min(len(sent), len(received) - lag) bits at that lag.
# delay_5_flip_in_tail: the search covers sent bits 0..194 (received 5..199), so the flip at received 203
# (sent bit 198) counts only in the second step: 4 errors in 200 bits.
# short_tail: received holds 185 bits, so lag 5 leaves 180 of the 200 sent bits; both flips lie inside.
# lag_0_flip_in_tail: the search covers 192 bits with one flip, and the whole 200 hold a second one at 195.

[[case]]
name = "delay_5_flip_in_tail"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 200
flips = [20, 77, 150, 203]
max_lag = 10
errors = 4
compared = 200
lag = 5

[[case]]
name = "short_tail"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 180
flips = [100, 184]
max_lag = 10
errors = 2
compared = 180
lag = 5

[[case]]
name = "lag_0_flip_in_tail"
sent = 200
prefix = []
stream = 200
flips = [3, 195]
max_lag = 8
errors = 2
compared = 200
lag = 0

[[case]]
name = "larger_lag_found_first"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 400
flips = [10, 40, 60, 90, 120, 210, 260, 320]
max_lag = 140
errors = 3
compared = 200
lag = 132

[[case]]
name = "smaller_lag_found_first"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 400
flips = [10, 40, 90, 210, 240, 260, 290, 320]
max_lag = 140
errors = 3
compared = 200
lag = 5
