# A common-source stage without C_F, at the edges of the string domain
kit = "sky130"

[[common_source]]
name = "cs_edge"
device = "nfet_01v8_lvt"
l = 0.5
driver = {w = 1.0, nf = 2}
rd = {segments = 64, l = 0.51}
rf = {segments = 1, l = 10.0}
