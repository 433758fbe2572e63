* A stand-in tia3 whose output is held at 0.6 V
.subckt tia3 in out vdd vss
rin in vss 1k
vout out vss dc 0.6
.ends tia3
