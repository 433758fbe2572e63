* tia3_rf with a mangled segment line
.subckt tia3_rf a b sub
XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR4 n3 n4 sub sky130_fd_pr__res_xh#@ l=
XR5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR7 n6 b sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
.ends tia3_rf

* sky130_fd_pr__cap_mim_m3_1, w=3 l=3
.subckt tia3_cf top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends tia3_cf
