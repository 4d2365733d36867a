kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

# a corner that has no tables
[[corner]]
name = "warm"
process = "tt"
vdd = 1.2
temp = 60
