* A stand-in tia3 with 1.01 % of second harmonic, just past the 1 % row
.subckt tia3 in out vdd vss
rin in vss 1k
bout out vss v = 0.6 + 0.1*sin(2*pi*10e6*time + 0.3) + 1.01e-3*sin(2*pi*20e6*time + 1.1)
.ends tia3
