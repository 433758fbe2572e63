* A stand-in tia3 of 10 kOhm that never clips
.subckt tia3 in out vdd vss
vsense in hold dc 0
vhold hold vss dc 0.6
bout out vss v = 0.6 - 10k*i(vsense)
.ends tia3
