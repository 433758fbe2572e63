# An underdamped stage alone, about 4.2 dB of peaking near 6.5 GHz

[stage]
gm = 20e-3
r_d = 1e3
r_f = 1e3
c_d = 100e-15
c_l = 100e-15
