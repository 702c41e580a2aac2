# Bit comparison cases
#
# Sent is PRBS7 from seed 1. Received is the prefix, then `stream` PRBS7 bits
# from seed 1 (inverted when `invert` is set), with the bits at `flips`
# (indices into received) inverted. Every lag compares
# min(len(sent), len(received) - max_lag) bits.

[[case]]
name = "delay_5_three_flips"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 200
flips = [20, 77, 150]
max_lag = 10
errors = 3
compared = 195
lag = 5

[[case]]
name = "best_at_lag_0"
sent = 200
prefix = []
stream = 200
flips = [3]
max_lag = 8
errors = 1
compared = 192
lag = 0

[[case]]
name = "best_at_max_lag"
sent = 200
prefix = [0, 1, 1, 0, 1, 0, 0, 1]
stream = 200
flips = []
max_lag = 8
errors = 0
compared = 200
lag = 8

# PRBS7 repeats after 127 bits, so lags 5 and 132 both match. Flips below 132
# reach only lag 5's window (5..204) and flips from 205 only lag 132's (132..331).
[[case]]
name = "smaller_lag_better"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 400
flips = [10, 40, 90, 210, 240, 260, 290, 320]
max_lag = 140
errors = 3
compared = 200
lag = 5

[[case]]
name = "larger_lag_better"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 400
flips = [10, 40, 60, 90, 120, 210, 260, 320]
max_lag = 140
errors = 3
compared = 200
lag = 132

# An inverted stream matches nowhere, so the best lag carries many errors
[[case]]
name = "inverted_no_match"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 200
invert = true
flips = []
max_lag = 10
min_error_share = 0.25
not_lag = 5

[[bad]]
name = "equal_lags"
sent = 200
prefix = [1, 0, 1, 1, 0]
stream = 400
flips = [10, 40, 90, 210, 260, 320]
max_lag = 140

[[bad]]
name = "too_few_overlap"
sent = 30
prefix = [1, 0, 1, 1, 0]
stream = 30
flips = []
max_lag = 5

[[bad]]
name = "received_shorter_than_lag"
sent = 200
prefix = []
stream = 8
flips = []
max_lag = 10

[[bad]]
name = "empty_sent"
sent = 0
prefix = []
stream = 200
flips = []
max_lag = 5

[[bad]]
name = "non_binary_bit"
sent = 200
prefix = [2]
stream = 200
flips = []
max_lag = 5

[[bad]]
name = "negative_lag"
sent = 200
prefix = []
stream = 200
flips = []
max_lag = -1
