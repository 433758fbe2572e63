# the least and the most of every length and count that the tiler draws
kit = "sky130"

[[photodiode]]
name = "pd"
fingers = 1
w = 0.25
l = 1
s = 0.27

[[photodiode]]
name = "pd_most"
fingers = 64
w = 10
l = 100
s = 10
