kit = "nokit"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "low"
cap = "low"
