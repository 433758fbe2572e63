# one segment more than the tiler draws
kit = "sky130"

[[resistor_string]]
name = "rf_string"
segments = [1, 65]
l = 0.51
