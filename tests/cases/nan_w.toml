# not a number
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = nan
l = 0.35
nf = 4
