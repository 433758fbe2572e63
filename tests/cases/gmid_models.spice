* hand-made noise parameters in the layout of the kit's model files

* a longer name that starts like the one asked for
.subckt sky130_fd_pr__nfet_xxx_long d g s b
.param l = 1 w = 1
msky130_fd_pr__nfet_xxx_long d g s b sky130_fd_pr__nfet_xxx_long__model l = {l} w = {w}
.model sky130_fd_pr__nfet_xxx_long__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.0e-05
+ tnoimod = 1 rnoia = 0.5 rnoib = 0.1
.ends sky130_fd_pr__nfet_xxx_long

.subckt sky130_fd_pr__nfet_xxx d g s b
.param l = 1 w = 1
msky130_fd_pr__nfet_xxx d g s b sky130_fd_pr__nfet_xxx__model l = {l} w = {w}
.model sky130_fd_pr__nfet_xxx__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.0e-06
+ tnoimod = 1 rnoia = 0.912 rnoib = 0.26
.model sky130_fd_pr__nfet_xxx__model.1 nmos
+ lmin = 1.0e-06 lmax = 1.0e-05
+ TNOIMOD = 1
+ RNOIA = 0.912 RNOIB = 0.26
.ends sky130_fd_pr__nfet_xxx

.subckt sky130_fd_pr__nfet_split d g s b
.model sky130_fd_pr__nfet_split__model.0 nmos
+ tnoimod = 1 rnoia = 0.912 rnoib = 0.26
.model sky130_fd_pr__nfet_split__model.1 nmos
+ tnoimod = 1 rnoia = 0.912 rnoib = 0.37
.ends sky130_fd_pr__nfet_split

.subckt sky130_fd_pr__nfet_charge d g s b
.model sky130_fd_pr__nfet_charge__model.0 nmos
+ tnoimod = 0 rnoia = 0.912 rnoib = 0.26
.model sky130_fd_pr__nfet_charge__model.1 nmos
+ tnoimod = 0 rnoia = 0.912 rnoib = 0.26
.ends sky130_fd_pr__nfet_charge
