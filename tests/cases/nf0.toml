# nf below one finger
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35
nf = 0
