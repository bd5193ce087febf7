# Crossings test: a configuration with two crossings
include = "crossings_limits.toml"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.32
temp = -20

[[bench]]
name = "gain"
command = "true"

[[bench]]
name = "core_ota"
deck = "core_ota.sp"
