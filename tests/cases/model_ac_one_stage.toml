# One stage whose poles lie far above its band, so every noise density is flat in it

[chain]
r_f = 2e3
c_f = 0.0
c_in = 1e-18
c_load = 0.0
temperature = 85.0
band = [1e3, 1e6]

[[chain.stage]]
gm = 1e-3
gds = 1e-4
c_out = 1e-18
noise = 1e-3
