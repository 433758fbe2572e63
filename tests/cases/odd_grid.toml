# widths, lengths and sides that are odd multiples of the 5 nm grid, for every tiler
kit = "sky130"

[[array]]
name = "nfet_odd"
device = "nfet_01v8_lvt"
w = 0.425
l = 0.355
nf = [1, 2, 7]

[[array]]
name = "pfet_odd"
device = "pfet_01v8_lvt"
w = 2.835
l = 0.685
nf = [1, 2, 7]

[[stage]]
name = "stage_odd"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
l = 0.355
driver_n = {w = 0.425, nf = 3}
driver_p = {w = 2.835, nf = 1}
load_n = {w = 1.005, nf = 2}
load_p = {w = 9.995, nf = 7}

[[resistor_string]]
name = "rf_odd"
segments = [1, 2]
l = 0.515

[[resistor_string]]
name = "rf_odd_long"
segments = 7
l = 9.995

[[mim]]
name = "cf_mim_odd_tall"
w = 2.505
l = 6.325

[[mim]]
name = "cf_mim_odd_wide"
w = 29.995
l = 1.005

[[photodiode]]
name = "photodiode_odd"
fingers = 3
w = 0.255
l = 1.005
s = 0.275

[[photodiode]]
name = "photodiode_odd_wide"
fingers = 2
w = 9.995
l = 12.345
s = 2.005

# an even segment count puts both heads of R_F at the bottom
[[tia]]
name = "tia_odd"
stages = ["stage_odd", "stage_odd", "stage_odd"]
rf = {segments = 6, l = 0.515}
cf = {w = 2.505, l = 2.005}
