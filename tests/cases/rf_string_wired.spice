* tia3_rf with 230 Ohm of wiring in series, about what Magic extracts on it
* 7 segments of sky130_fd_pr__res_xhigh_po_0p35, l=0.5
.subckt tia3_rf a b sub
Rwire a n0 230
XR1 n0 n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR7 n6 b sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
.ends tia3_rf

* sky130_fd_pr__cap_mim_m3_1, w=3 l=3
.subckt tia3_cf top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends tia3_cf
