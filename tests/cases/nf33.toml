# one finger past the tiler's 32, inside a sweep
kit = "sky130"

[[array]]
name = "pfet_array"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.35
nf = [1, 32, 33]
