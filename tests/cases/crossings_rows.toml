# rows and figures for the crossings known-answer tests
[[spec]]
name = "low_bound"
figure = "bench.range_ps"
min = 62.5
unit = "ps"

[[spec]]
name = "high_bound"
figure = "bench.step_ps"
max = 4
unit = "ps"

[[spec]]
name = "other_bench"
figure = "other.range_ps"
min = 1

[[spec]]
name = "stretch_at"
figure = "bench.range_ps"
min = 100
at = {wire_scale = 2.0}

[[spec]]
name = "ss_only"
figure = "bench.ramp_failures"
max = 0
corners = ["ss"]

[[case]]
figures = {range_ps = 77.0, step_ps = 0.99}
verdicts = {low_bound = "pass", high_bound = "pass", ss_only = "missing"}

[[case]]
figures = {range_ps = 31.25, step_ps = 8.0}
verdicts = {low_bound = "fail", high_bound = "fail", ss_only = "missing"}

[[case]]
figures = {range_ps = 62.5, step_ps = 4.0}
verdicts = {low_bound = "pass", high_bound = "pass", ss_only = "missing"}

[[case]]
figures = {step_ps = 3.99}
verdicts = {low_bound = "missing", high_bound = "pass", ss_only = "missing"}
