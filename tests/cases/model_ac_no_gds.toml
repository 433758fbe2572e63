# The second stage has no gds

[chain]
r_f = 20e3
c_f = 0.0
c_in = 300e-15
c_load = 0.0
temperature = 27.0
band = [1e3, 150e6]

[[chain.stage]]
gm = 3e-3
gds = 1e-3
c_out = 50e-15
noise = 3.5e-3

[[chain.stage]]
gm = 3e-3
c_out = 50e-15
noise = 3.5e-3

[[chain.stage]]
gm = 3e-3
gds = 1e-3
c_out = 50e-15
noise = 3.5e-3
