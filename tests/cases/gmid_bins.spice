* hand-made length and width bins in the layout of the kit's model files

* bins of 0.35 to 0.5, 0.5 to 1 and 1 to 4 um for fingers of 1 to 3 um, and one
* bin of 0.35 to 4 um for wider fingers
.subckt sky130_fd_pr__nfet_binned d g s b
.param l = 1 w = 1
msky130_fd_pr__nfet_binned d g s b sky130_fd_pr__nfet_binned__model l = {l} w = {w}
.model sky130_fd_pr__nfet_binned__model.0 nmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model sky130_fd_pr__nfet_binned__model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model sky130_fd_pr__nfet_binned__model.2 nmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model sky130_fd_pr__nfet_binned__model.3 nmos
+ level = 54 lmin = 3.5E-7 lmax = 4E-6 wmin = 3E-6
+ wmax = 1.01E-3 version = 4.5
.ends sky130_fd_pr__nfet_binned

* no bin between 0.5 and 0.6 um
.subckt sky130_fd_pr__nfet_gap d g s b
.model sky130_fd_pr__nfet_gap__model.0 nmos
+ lmin = 3.5E-7 lmax = 5E-7 wmin = 1E-6 wmax = 3E-6
.model sky130_fd_pr__nfet_gap__model.1 nmos
+ lmin = 6E-7 lmax = 4E-6 wmin = 1E-6 wmax = 3E-6
.ends sky130_fd_pr__nfet_gap

* a card without its width limits
.subckt sky130_fd_pr__nfet_open d g s b
.model sky130_fd_pr__nfet_open__model.0 nmos
+ lmin = 3.5E-7 lmax = 4E-6
.ends sky130_fd_pr__nfet_open

* a limit that is an expression
.subckt sky130_fd_pr__nfet_expression d g s b
.model sky130_fd_pr__nfet_expression__model.0 nmos
+ lmin = {lmin_corner} lmax = 4E-6 wmin = 1E-6 wmax = 3E-6
.ends sky130_fd_pr__nfet_expression
