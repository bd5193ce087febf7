include = "crossings_limits.toml"
[[corner]
name = "x"
