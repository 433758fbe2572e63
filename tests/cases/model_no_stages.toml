[chain]
r_f = 22e3
c_f = 0.0
c_in = 350e-15
c_load = 100e-15
temperature = 27.0
band = [1e3, 150e6]
