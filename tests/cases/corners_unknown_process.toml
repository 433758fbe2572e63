# the process written out instead of its corner name
kit = "sky130"

[[corner]]
name = "nominal"
process = "typical"
vdd = 1.2
temp = 27
