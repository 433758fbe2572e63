# A five-stage TIA of two stage sizes and no C_F, with nothing else in the file
kit = "sky130"

[[stage]]
name = "tia5_first"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 2.0, nf = 6}
driver_p = {w = 4.0, nf = 6}
load_n = {w = 1.5, nf = 2}
load_p = {w = 3.0, nf = 2}

[[stage]]
name = "tia5_stage"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.5
driver_n = {w = 1.5, nf = 4}
driver_p = {w = 3.0, nf = 4}
load_n = {w = 1.0, nf = 2}
load_p = {w = 2.0, nf = 2}

[[tia]]
name = "tia5"
stages = ["tia5_first", "tia5_stage", "tia5_stage", "tia5_stage", "tia5_stage"]
rf = {segments = 1, l = 3.5}
