# a tabled device that the tiler does not draw
kit = "sky130"

[[stage]]
name = "stage"
nmos = "nfet_03v3_nvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 2.0, nf = 4}
driver_p = {w = 4.0, nf = 4}
load_n = {w = 1.75, nf = 2}
load_p = {w = 3.5, nf = 2}
