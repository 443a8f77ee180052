v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sense_en dir=inout}
T {sense_en} -56 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib dir=inout}
T {ib} -56 -6 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=weak dir=inout}
T {weak} 56 -46 0 1 0.15 0.15 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vdd dir=inout}
T {vdd} -16 44 0 0 0.15 0.15 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {vss} 24 44 0 0 0.15 0.15 {}
T {@name} -56 -80 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.2 0.2 {}
