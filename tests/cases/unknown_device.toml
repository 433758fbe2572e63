# a device that the technology file does not list
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_hvt"
w = 1.0
l = 0.35
nf = 4
