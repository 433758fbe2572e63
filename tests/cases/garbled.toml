# broken TOML
kit = "sky130
[[array]
name = nfet_array
