# specs/tia3.toml without its load_capacitance
kit = "sky130"
block = "tia3"
topology = "inverter_chain"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
stages = 3

# rows and their corners from the locked limits; the crossings are printed beside them
limits = "signoff/tia.limits.toml"
corners = "signoff/tia_crossings.toml"

source_capacitance = 200e-15
# an extracted stage adds about 15 fF to each node before any wiring between stages
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]

# our own targets: peaking held under 1.2 dB, and the limits as they stand (see README, Sizer)
peaking_target = 1.2
margin = 0.0

# total widths in um; the sizer splits each array into fingers inside the width bin of
# the tables, even counts first, so that the drains lie inside the array
[search]
l = [0.35, 0.5]
driver_width = [4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0]
finger_tolerance = 0.35
pn_ratio = [1.5, 2.0, 2.5, 3.0]
load_ratio = [0.2, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.425, 0.45, 0.475, 0.5, 0.55, 0.6]
rf_segments = [5, 6, 7, 8]
rf_length = 0.51
cf_side = [0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
confirm = 8
