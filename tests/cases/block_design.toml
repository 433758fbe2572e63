# A TIA and a common-source stage, as the sizer writes them
kit = "sky130"

[[stage]]
name = "tia3_stage"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 2.0, nf = 4}
driver_p = {w = 4.0, nf = 4}
load_n = {w = 1.5, nf = 2}
load_p = {w = 3.0, nf = 2}

[[tia]]
name = "tia3"
stages = ["tia3_stage", "tia3_stage", "tia3_stage"]
rf = {segments = 6, l = 1.75}
cf = {w = 3.8, l = 3.8}

[[common_source]]
name = "cs_stage"
device = "nfet_01v8_lvt"
l = 0.35
driver = {w = 2.0, nf = 4}
rd = {segments = 2, l = 2.0}
rf = {segments = 6, l = 1.75}
cf = {w = 3.0, l = 3.0}
