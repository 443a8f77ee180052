v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim dir=inout}
T {trim} -56 -6 0 0 0.15 0.15 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
T {vdd} -16 -36 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vcore dir=inout}
T {vcore} 56 -6 0 1 0.15 0.15 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {vss} -16 24 0 0 0.15 0.15 {}
T {@name} -56 -60 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.2 0.2 {}
