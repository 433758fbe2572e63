# L one grid step under the 0.35 um floor of the lvt devices
kit = "sky130"

[[array]]
name = "pfet_array"
device = "pfet_01v8_lvt"
w = 1.0
l = 0.345
nf = 4
