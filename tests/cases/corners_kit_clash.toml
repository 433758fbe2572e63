include = "tests/cases/corners_included_nokit.toml"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
