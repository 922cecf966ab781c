include = "crossings_limits.toml"

[[corner]]
name = "slow_cold_1v32"
process = "ss"
vdd = 1.32
temp = -40

[[corner]]
name = "fast_hot_1v08"
process = "ff"
vdd = 1.08
temp = 105
