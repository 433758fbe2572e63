# the edges that must still build: w and L at both ends of the domain, 1 and 32 fingers
kit = "sky130"

[[array]]
name = "nfet_edge"
device = "nfet_01v8_lvt"
w = 0.42
l = 0.35
nf = [1, 32]

[[array]]
name = "pfet_edge"
device = "pfet_01v8_lvt"
w = 0.42
l = 0.35
nf = [1, 32]

[[array]]
name = "nfet_top"
device = "nfet_01v8_lvt"
w = 10.0
l = 2.0
nf = [1, 32]

[[array]]
name = "pfet_top"
device = "pfet_01v8_lvt"
w = 10.0
l = 2.0
nf = [1, 32]
