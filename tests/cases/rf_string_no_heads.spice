* tia3_rf as plain resistors of the body alone at tt, 2000 x 0.4408 / 0.271152 Ohm
.subckt tia3_rf a b sub
R1 a n1 3251.3
R2 n1 n2 3251.3
R3 n2 n3 3251.3
R4 n3 n4 3251.3
R5 n4 n5 3251.3
R6 n5 n6 3251.3
R7 n6 b 3251.3
.ends tia3_rf

* sky130_fd_pr__cap_mim_m3_1, w=3 l=3
.subckt tia3_cf top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends tia3_cf
