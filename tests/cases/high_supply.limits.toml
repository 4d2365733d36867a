kind = "analog"
kit = "ihp-sg13g2"

# the typical tables at a supply that puts the buffers' levels off the grid
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
