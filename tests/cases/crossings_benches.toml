# benches and a corner that an including file must not count as its own
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "replica"
deck = "tb/replica.sp"

[[bench]]
name = "wdrv"
deck = "tb/wdrv.sp"
