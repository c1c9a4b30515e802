# corners and rows for the budget look-up
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.4
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "line_delay"
figure = "monitor.t_bal_ns"
min = 10
max = 40
unit = "ns"
corners = ["tt"]

[[spec]]
name = "speedup"
figure = "replica.fbb_speedup_pct"
min = 10
unit = "%"
corners = ["ss"]

[[spec]]
name = "unbiased"
figure = "monitor.tn0_ns"
max = 400
unit = "ns"

[[spec]]
name = "hot"
figure = "monitor.tp0_ns"
max = 400
unit = "ns"
corners = ["ff"]

[[spec]]
name = "sampled"
figure = "balance.err_pct"
min = -8
max = 8
samples = 30

[[spec]]
name = "unlimited"
figure = "ctrl_flow.power_uw"
unit = "uW"
