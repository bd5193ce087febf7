# Crossings test: rows of another configuration
[[spec]]
name = "ota_gm"
figure = "core_ota.gm_us"
min = 210
unit = "uS"

[[spec]]
name = "ota_gm_sigma"
figure = "core_ota.gm_us"
max = 5
samples = 30
statistic = "sigma"

[[spec]]
name = "decide"
figure = "decide.decide_ns"
max = 5
