# a MIM 5 nm below capm.1 on one side
kit = "sky130"

[[mim]]
name = "cf_mim"
w = 0.995
l = 1
