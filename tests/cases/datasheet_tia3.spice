* a stand-in schematic with the block's port line
.subckt tia3 in out vdd vss
r1 in out 20k
.ends tia3
