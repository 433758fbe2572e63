* photodiode as Magic extracts it, with 4.9 fF of the anode's wiring to the cathode and to vss
.subckt photodiode anode cathode vss
X0 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X4 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X5 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X6 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X7 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
X8 anode cathode sky130_fd_pr__diode_pd2nw_05v5 perim=59 area=28.5
Cw0 anode cathode 1.57126e-15
Cw1 anode vss 3.31347e-15
Cw2 cathode vss 1.1051e-13
.ends photodiode
