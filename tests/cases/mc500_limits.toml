# the mismatch rows of signoff/tia.limits.toml and its typical corner
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "supply_current"
figure = "op.idd"
unit = "uA"
max = 800

[[spec]]
name = "transimpedance_mismatch"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 15
max = 28
samples = 40
at = {idc = ["0"]}

[[spec]]
name = "supply_current_mismatch"
figure = "op.idd"
unit = "uA"
max = 800
samples = 40

[[spec]]
name = "output_dc_spread"
figure = "op.vout_dc"
unit = "mV"
max = 10
samples = 40
statistic = "sigma"
stretch = true
