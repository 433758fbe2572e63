[stage]
gm = 4e-3
r_d = "two kOhm
