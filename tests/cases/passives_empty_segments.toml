# a string sweep with no counts
kit = "sky130"

[[resistor_string]]
name = "rf_string"
segments = []
l = 0.51
