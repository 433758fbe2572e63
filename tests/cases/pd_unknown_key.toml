# a photodiode with a tap width, which the tiler fixes
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 10
s = 1
tap = 0.5
