# a length that would take the tiler minutes to draw
kit = "sky130"

[[array]]
name = "pfet_array"
device = "pfet_01v8_lvt"
w = 1.0
l = 1e9
nf = 4
