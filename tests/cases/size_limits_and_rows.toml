# a limits file and rows of its own
kit = "sky130"
block = "tia3"
topology = "inverter_chain"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
stages = 3
limits = "signoff/tia.limits.toml"
corners = "signoff/tia.limits.toml"
accept = ["tt"]

source_capacitance = 200e-15
load_capacitance = 100e-15
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.05

[search]
l = [0.35]
driver_width = [6.0]
finger_tolerance = 0.1
pn_ratio = [2.0]
load_ratio = [0.3, 0.4]
rf_segments = [5, 6]
rf_length = 0.75
cf_side = [0, 3.0]
confirm = 1

[[row]]
name = "transimpedance"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 15
max = 28
at = {idc = ["0", "5u", "10u"]}
