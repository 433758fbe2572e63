# An underdamped stage and a chain of one stage with both C_F and a Miller capacitance

[stage]
gm = 10e-3
r_d = 1.5e3
r_f = 4.7e3
c_d = 150e-15
c_l = 80e-15

[chain]
r_f = 10e3
c_f = 20e-15
c_in = 300e-15
c_load = 50e-15
temperature = 27.0
band = [1e3, 150e6]

[[chain.stage]]
gm = 5e-3
gds = 1e-3
c_out = 80e-15
c_miller = 4e-15
noise = 4e-3
