# no search grid
kit = "sky130"
block = "tia3"
topology = "inverter_chain"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
stages = 3
limits = "signoff/tia.limits.toml"
corners = "signoff/tia.limits.toml"

source_capacitance = 200e-15
load_capacitance = 100e-15
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.05
