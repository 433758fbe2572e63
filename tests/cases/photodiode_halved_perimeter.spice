* photodiode with every finger's perimeter halved, 9 fingers of area=28.5 perim=29.5
.subckt photodiode anode cathode vss
XD1 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD2 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD3 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD4 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD5 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD6 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD7 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD8 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
XD9 anode cathode sky130_fd_pr__diode_pd2nw_05v5 area=28.5 perim=29.5
.ends photodiode
