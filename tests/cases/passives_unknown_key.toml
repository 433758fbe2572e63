# a string with a width, which the device fixes
kit = "sky130"

[[resistor_string]]
name = "rf_string"
segments = 7
l = 0.51
w = 0.69
