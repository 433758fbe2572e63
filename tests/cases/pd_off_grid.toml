# a spacing off the 5 nm grid
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 10
s = 1.002
