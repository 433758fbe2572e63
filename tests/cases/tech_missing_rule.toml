# the technology file with licon.14 left out
kit = "sky130"
grid = 0.005

[layer]
nwell = [64, 20]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
npc = [95, 20]
li = [67, 20]
mcon = [67, 44]
met1 = [68, 20]
met1_label = [68, 5]
nsdm = [93, 44]
psdm = [94, 20]
lvtn = [125, 44]
via = [68, 44]
met2 = [69, 20]
polyres = [66, 13]
urpm = [79, 20]
via2 = [69, 44]
met3 = [70, 20]
met3_label = [70, 5]
via3 = [70, 44]
met4 = [71, 20]
met4_label = [71, 5]
capm = [89, 44]
diode = [81, 23]

[rule]
"diff/tap.2" = 0.42
"diff/tap.3" = 0.27
"diff/tap.8" = 0.18
"diff/tap.10" = 0.18
"poly.5" = 0.055
"poly.7" = 0.25
"poly.8" = 0.13
"licon.1" = 0.17
"licon.2" = 0.17
"licon.5a" = 0.04
"licon.5c" = 0.06
"licon.7" = 0.12
"licon.8" = 0.05
"licon.8a" = 0.08
"licon.9" = 0.11
"licon.11" = 0.055
"licon.13" = 0.09
"licon.15" = 0.1
"li.3" = 0.17
"li.5" = 0.08
"ct.1" = 0.17
"ct.2" = 0.19
"m1.2" = 0.14
"m1.4" = 0.03
"m1.5" = 0.06
"nsd.5a" = 0.125
"psd.5a" = 0.125
"lvtn.4b" = 0.18

# Our own choices, not kit rules
[tiler]
ring_width = 0.29
bus_width = 0.4
gate_pad = 0.35
w_max = 10.0
l_max = 2.0

[device.nfet_01v8_lvt]
model = "sky130_fd_pr__nfet_01v8_lvt"
polarity = "n"
l_min = 0.35
table_w = 2.0
table_l_max = 2.0
table_steps = 5

[device.pfet_01v8_lvt]
model = "sky130_fd_pr__pfet_01v8_lvt"
polarity = "p"
l_min = 0.35
table_w = 4.0
table_l_max = 2.0
table_steps = 5
