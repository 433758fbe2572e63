# a segment 5 nm below the least that Magic's P+poly.1a allows
kit = "sky130"

[[resistor_string]]
name = "rf_string"
segments = 7
l = 0.505
