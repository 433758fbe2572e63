* photodiode with a conductance beside the junction equal to its susceptance at 1 MHz,
* 1 / (2 pi 1 MHz 195.984 fF), on which |I| / omega reads sqrt(2) or 41 % high
* Each diode's rs_int is set to 0, as the kit's own ESD diode sets it. With the kit's
* 600 pOhm, ngspice loses the whole in-phase current of the anode in rounding and reads
* the conductance as nothing.
.subckt photodiode anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD4 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD5 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD6 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD7 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD8 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
XD9 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59 rs_int=0
Rleak anode cathode 812.08k
.ends photodiode
