# a photodiode without an anode finger
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 0
w = 1
l = 10
s = 1
