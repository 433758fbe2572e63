kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27
