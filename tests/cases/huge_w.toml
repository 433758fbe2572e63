# a width that would take the tiler minutes to draw
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 1e9
l = 0.35
nf = 4
