# two crossings over an included file of benches
include = "tests/cases/crossings_benches.toml"

[[corner]]
name = "ss_1v8_0c"
process = "ss"
vdd = 1.8
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_cap_low"
process = "ss"
vdd = 1.4
temp = 0
res = "low"
cap = "low"
