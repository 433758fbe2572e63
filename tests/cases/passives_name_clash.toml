# a MIM named like a string of the sweep
kit = "sky130"

[[resistor_string]]
name = "rf_string"
segments = [1, 2]
l = 0.51

[[mim]]
name = "rf_string_seg2"
w = 2
l = 2
