# a small specification for the doubled-load report's tests
[[corner]]
name = "tt"
params = { wire = 1 }

[[corner]]
name = "ss_hot"
params = { wire = 1 }

[[spec]]
name = "ring_high_edge"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "half_rate_duty"
figure = "phases.duty_pct"
min = 48
max = 52
unit = "%"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
