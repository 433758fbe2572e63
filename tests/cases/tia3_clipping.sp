* A stand-in tia3 of 10 kOhm that clips 0.25 V either side of 0.6 V. The input is held at
* 0.6 V, so the correction across R_F draws no current in the dark.
.subckt tia3 in out vdd vss
vsense in hold dc 0
vhold hold vss dc 0.6
bout out vss v = 0.6 + max(-0.25, min(0.25, -10k*i(vsense)))
.ends tia3
