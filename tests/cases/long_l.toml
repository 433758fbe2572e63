# gate length one grid step over tiler.l_max
kit = "sky130"

[[array]]
name = "pfet_array"
device = "pfet_01v8_lvt"
w = 1.0
l = 2.005
nf = 4
