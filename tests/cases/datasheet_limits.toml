# a few rows of signoff/tia.limits.toml, and a stage row that the datasheet leaves out
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "transimpedance"
figure = "ac.zt_1mhz"
unit = "kohm"
min = 15
max = 28
at = {idc = ["0", "5u"]}
cell = "tia3"
about = "|Vout/Iin| at 1 MHz, on a photocurrent of idc"

[[spec]]
name = "bandwidth"
figure = "ac.bw_3db"
unit = "MHz"
min = 150
at = {idc = ["0", "5u"]}
cell = "tia3"
about = "first fall 3 dB below the 1 MHz transimpedance, on a photocurrent of idc"

[[spec]]
name = "input_noise"
figure = "noise.in_rms"
unit = "nA"
max = 50
cell = "tia3"
about = "input-referred noise current, integrated from 1 kHz to 150 MHz"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
unit = "%"
max = 1
at = {idc = ["0"]}
cell = "tia3"
about = "10 uA peak-to-peak sine at 10 MHz into the input, on a photocurrent of idc"

[[spec]]
name = "supply_current_mismatch"
figure = "op.idd"
unit = "uA"
max = 800
samples = 3
cell = "tia3"
about = "every one of 3 mismatch samples"

[[spec]]
name = "compression"
figure = "compress.i1db"
unit = "uA"
min = 40
stretch = true
cell = "tia3"
about = "peak-to-peak input at 10 MHz where the fundamental gain has fallen 1 dB"

[[spec]]
name = "output_dc_spread"
figure = "op.vout_dc"
unit = "mV"
max = 10
samples = 3
statistic = "sigma"
stretch = true
cell = "tia3"
about = "standard deviation of the output DC level over 3 mismatch samples"

[[spec]]
name = "area"
figure = "tia3.area_um2"
unit = "um2"
max = 2500
stretch = true
cell = "tia3"
about = "drawn area of the block"

[[spec]]
name = "stage_gain"
figure = "trip.gain"
min = 1.6
max = 2.4
cell = "stage"
about = "small-signal gain at 1 kHz, input held at the trip point"
