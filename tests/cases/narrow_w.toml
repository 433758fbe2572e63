# finger width one grid step under diff/tap.2
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 0.415
l = 0.35
nf = 4
