[stage]
gm = 4e-3
r_d = 2e3
r_f = 22e3
c_d = 200e-15
