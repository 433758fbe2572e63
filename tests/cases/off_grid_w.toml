# on the 1 nm database grid but off the 5 nm grid
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 1.002
l = 0.35
nf = 4
