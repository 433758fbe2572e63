* tia3_rf cut off after its third segment
.subckt tia3_rf a b sub
XR1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=0.5
XR4 n3 n4 sub sky130_fd_pr__res_xhi