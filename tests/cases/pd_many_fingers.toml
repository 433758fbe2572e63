# one anode finger more than the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 65
w = 1
l = 10
s = 1
