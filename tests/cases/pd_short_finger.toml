# fingers 5 nm shorter than the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 0.995
s = 1
