# the typical corner alone, for cases that must size quickly
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
