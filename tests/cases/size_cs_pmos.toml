# a common-source block has no p-channel device
kit = "sky130"
block = "tia_cs"
topology = "common_source"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
limits = "signoff/tia.limits.toml"
corners = "signoff/tia.limits.toml"

source_capacitance = 200e-15
load_capacitance = 100e-15
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.05

[search]
l = [0.35]
driver_width = [8.0]
finger_tolerance = 0.1
rd_segments = [2, 3]
rd_length = 0.75
rf_segments = [5, 6]
rf_length = 0.75
cf_side = [0]
confirm = 1
