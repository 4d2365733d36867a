kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
