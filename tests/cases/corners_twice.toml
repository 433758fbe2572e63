kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt"
process = "tt"
vdd = 1.26
temp = 85
