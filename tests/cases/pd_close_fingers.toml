# fingers 5 nm closer than diff/tap.3
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 4
w = 1
l = 10
s = 0.265
