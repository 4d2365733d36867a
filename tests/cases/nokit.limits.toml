kind = "analog"
kit = "nokit"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
