# an anode finger 5 nm wider than the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 10.005
l = 10
s = 1
