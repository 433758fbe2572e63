# a photodiode of 400 fF and a load of 150 fF, so that a bench that types the 200 fF and 100 fF
# of tia3 reads another THD; the rows are loose enough that the sizer confirms a point at tt
kit = "sky130"
block = "tia3"
topology = "inverter_chain"
nmos = "nfet_01v8_lvt"
pmos = "pfet_01v8_lvt"
stages = 3
corners = "tests/cases/size_corner_tt.toml"
accept = ["tt"]

source_capacitance = 400e-15
load_capacitance = 150e-15
wiring_capacitance = 20e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.0

[search]
l = [0.35]
driver_width = [4.0]
finger_tolerance = 0.35
pn_ratio = [2.0]
load_ratio = [0.45, 0.5]
rf_segments = [7]
rf_length = 0.51
cf_side = [3.5, 4.5]
confirm = 1

[[row]]
name = "transimpedance"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 5
at = {idc = ["0"]}

[[row]]
name = "thd"
figure = "thd.thd_pct"
unit = "%"
max = 100
at = {idc = ["0"]}
