kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "odd"
process = "xx"
vdd = 1.2
temp = 27
