# One common-source stage for the agreement check's ngspice test
kit = "sky130"

[[common_source]]
name = "agreement_cs"
device = "nfet_01v8_lvt"
l = 0.35
driver = {w = 2.0, nf = 2}
rd = {segments = 2, l = 2.0}
rf = {segments = 4, l = 2.0}
