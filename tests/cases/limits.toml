# the edges that must still build: w at diff/tap.2, L at its floor, 1 and 32 fingers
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
