# a kit that is not on this machine
kit = "nokit"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35
nf = 4
