include = "crossings_limits.toml"
[[spec]]
name = "bare"
figure = "gain.stage_gain"
