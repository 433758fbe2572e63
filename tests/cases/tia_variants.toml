# tia3 variants at the edges of the tiler: odd grid steps, one stage and one segment, a
# string wider than the row with a large C_F, and five stages without C_F
kit = "sky130"

[[stage]]
name = "stage_odd"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.355
driver_n = {w = 0.425, nf = 3}
driver_p = {w = 2.835, nf = 1}
load_n = {w = 1.005, nf = 2}
load_p = {w = 9.995, nf = 7}

[[stage]]
name = "stage_small"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 1.5, nf = 4}
driver_p = {w = 4.5, nf = 4}
load_n = {w = 1.35, nf = 2}
load_p = {w = 4.05, nf = 2}

[[tia]]
name = "tia_odd"
stages = ["stage_odd", "stage_odd", "stage_odd"]
rf = {segments = 6, l = 0.515}
cf = {w = 2.505, l = 2.005}

[[tia]]
name = "tia_one"
stages = ["stage_small"]
rf = {segments = 1, l = 0.51}
cf = {w = 1.0, l = 1.0}

[[tia]]
name = "tia_wide_rf"
stages = ["stage_small", "stage_odd", "stage_small"]
rf = {segments = 48, l = 9.995}
cf = {w = 29.995, l = 6.325}

[[tia]]
name = "tia_five"
stages = ["stage_small", "stage_small", "stage_small", "stage_small", "stage_small"]
rf = {segments = 7, l = 1.005}
