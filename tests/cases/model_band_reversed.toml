[chain]
r_f = 22e3
c_f = 0.0
c_in = 350e-15
c_load = 100e-15
temperature = 27.0
band = [150e6, 1e3]

[[chain.stage]]
gm = 4e-3
gds = 1.8e-3
c_out = 100e-15
noise = 5e-3
