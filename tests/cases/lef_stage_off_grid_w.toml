# a legal array, then a stage whose PMOS driver is off the 5 nm grid
kit = "sky130"

[[array]]
name = "nfet_array"
device = "nfet_01v8_lvt"
w = 1.0
l = 0.35
nf = 2

[[stage]]
name = "stage"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.35
driver_n = {w = 2.0, nf = 4}
driver_p = {w = 4.002, nf = 4}
load_n = {w = 1.75, nf = 2}
load_p = {w = 3.5, nf = 2}
