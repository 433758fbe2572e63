v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 0 340 0 {lab=in}
N 460 0 540 0 {lab=out}
C {tia3.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 400 -60 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 400 60 0 0 {name=p2 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=p3 lab=in}
C {lab_pin.sym} 540 0 2 0 {name=p4 lab=out}
C {capa.sym} 300 30 0 0 {name=csource value=\{csource\} m=1}
C {gnd.sym} 300 60 0 0 {name=l1 lab=0}
C {isource.sym} 220 30 2 0 {name=iphoto value="dc \{idc\} ac 1"}
C {gnd.sym} 220 60 0 0 {name=l2 lab=0}
C {capa.sym} 540 30 0 0 {name=cload value=\{cload\} m=1}
C {gnd.sym} 540 60 0 0 {name=l3 lab=0}
C {vsource.sym} 80 30 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 80 0 0 0 {name=p5 lab=vdd}
C {gnd.sym} 80 60 0 0 {name=l4 lab=0}
C {vsource.sym} 140 30 0 0 {name=vground value="dc 0" savecurrent=false}
C {lab_pin.sym} 140 0 0 0 {name=p6 lab=vss}
C {gnd.sym} 140 60 0 0 {name=l5 lab=0}
C {code_shown.sym} 80 120 0 0 {name=params only_toplevel=false
value="tcleval(.include [file normalize [xschem get current_dirname]/../build/netlist/tia3_params.spice])"}
