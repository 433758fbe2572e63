* photodiode with its ninth finger removed
.subckt photodiode anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD4 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD5 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD6 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD7 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
XD8 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=59
.ends photodiode
