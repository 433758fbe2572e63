# an anode finger 5 nm narrower than one licon within licon.5a
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 0.245
l = 10
s = 1
