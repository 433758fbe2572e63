# fingers 5 nm further apart than the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 10
s = 10.005
