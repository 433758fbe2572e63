v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -35 -6 0 0 0.2 0.2 {}
T {out} 35 -6 0 1 0.2 0.2 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {@symname} -15 8 0 0 0.25 0.25 {}
T {@name} 45 15 0 0 0.25 0.25 {}
