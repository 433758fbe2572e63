# tia3 with its stage loads cut to 1/2 um, which oscillates in benches/step.sp while .ac at tt stays flat
kit = "sky130"

[[stage]]
name = "tia3_stage"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 1.5, nf = 4}
driver_p = {w = 4.5, nf = 4}
load_n = {w = 1, nf = 1}
load_p = {w = 2, nf = 1}

[[tia]]
name = "tia3"
stages = ["tia3_stage", "tia3_stage", "tia3_stage"]
rf = {segments = 7, l = 0.51}
cf = {w = 3, l = 3}
