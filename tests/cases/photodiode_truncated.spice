* photodiode cut off after its fourth finger
.subckt photodiode anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD4 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
