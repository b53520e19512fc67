# Corners of the fixture, as the block's configuration names them
[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 105
