# the kit's library has no corner of high res with low cap
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 85
res = "high"
cap = "low"
