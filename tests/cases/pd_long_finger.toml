# fingers 5 nm longer than the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 100.005
s = 1
