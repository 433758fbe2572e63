* A stand-in tia3 with 1 % of second and 0.5 % of third harmonic, THD 1.118 %
.subckt tia3 in out vdd vss
rin in vss 1k
bout out vss v = 0.6 + 0.1*sin(2*pi*10e6*time + 0.3) + 1e-3*sin(2*pi*20e6*time + 1.1)
+ + 5e-4*cos(2*pi*30e6*time - 0.7)
.ends tia3
