# widths and lengths that are odd multiples of the 5 nm grid
kit = "sky130"

[[array]]
name = "nfet_odd"
device = "nfet_01v8_lvt"
w = 0.425
l = 0.355
nf = [1, 2, 7]

[[array]]
name = "pfet_odd"
device = "pfet_01v8_lvt"
w = 2.835
l = 0.685
nf = [1, 2, 7]
