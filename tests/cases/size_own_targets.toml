# a common-source stage whose limits are met but whose margin no point keeps, so the sizer exits 4
kit = "sky130"
block = "cs_stage"
topology = "common_source"
nmos = "nfet_01v8_lvt"
corners = "tests/cases/size_corner_tt.toml"
accept = ["tt"]

source_capacitance = 200e-15
load_capacitance = 100e-15
wiring_capacitance = 15e-15
noise_band = [1e3, 150e6]
peaking_target = 1.2
margin = 0.45

[[row]]
name = "transimpedance"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 5
max = 10
at = {idc = ["0"]}

[[row]]
name = "supply_current"
figure = "op.idd"
unit = "uA"
max = 800

[search]
l = [0.35]
driver_width = [2.0, 4.0]
finger_tolerance = 0.35
rd_segments = [2, 4]
rd_length = 0.51
rf_segments = [3, 6]
rf_length = 0.51
cf_side = [0]
confirm = 1
