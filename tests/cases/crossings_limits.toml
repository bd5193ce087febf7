# Crossings test: the included limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "stage_gain"
figure = "gain.stage_gain"
min = 1.80
max = 1.99

[[spec]]
name = "power"
figure = "power.power_uw"
max = 100
corners = ["tt"]
reason = "typical alone"
