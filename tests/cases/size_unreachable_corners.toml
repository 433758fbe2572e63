# 400 MHz from a 200 fF source is out of reach of this grid at tt, ss and ff, so the sizer
# writes the point of least largest miss over three corners and three photocurrents and exits 3
kit = "sky130"
block = "tia3"
topology = "inverter_chain"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
stages = 3
corners = "signoff/tia_crossings.toml"
accept = ["tt", "ss", "ff"]

source_capacitance = 200e-15
load_capacitance = 100e-15
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.0

[search]
l = [0.35]
driver_width = [4.0, 8.0, 12.0]
finger_tolerance = 0.35
pn_ratio = [2.0, 2.5]
load_ratio = [0.25, 0.3, 0.35, 0.4]
rf_segments = [5, 6, 7]
rf_length = 0.51
cf_side = [0, 3.0, 4.0]
confirm = 1

[[row]]
name = "transimpedance"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 15
max = 28
at = {idc = ["0", "5u", "10u"]}

[[row]]
name = "bandwidth"
figure = "ac.bw_3db"
unit = "MHz"
min = 400
at = {idc = ["0", "5u", "10u"]}

[[row]]
name = "peaking"
figure = "ac.peaking"
unit = "dB"
max = 2
at = {idc = ["0", "5u", "10u"]}

[[row]]
name = "input_noise"
figure = "noise.in_rms"
unit = "nA"
max = 50

[[row]]
name = "supply_current"
figure = "op.idd"
unit = "uA"
max = 800
