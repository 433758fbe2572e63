# on the 1 nm database grid but off the 5 nm grid
kit = "sky130"

[[array]]
name = "pfet_array"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.352
nf = 4
