kind = "analog"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 1.5
unit = "mW"
