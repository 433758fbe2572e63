# finger width one grid step over tiler.w_max
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 10.005
l = 0.35
nf = 4
