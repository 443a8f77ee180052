v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 0 {}
L 4 40 0 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 20 -10 60 -10 {}
L 4 20 10 60 10 {}
L 4 -60 -60 -20 -60 {}
L 4 -20 -60 -20 -30 {}
L 4 -60 60 -20 60 {}
L 4 -20 60 -20 30 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 20 10 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=outp dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=outn dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vcm dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=ib dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=trim dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {inp} -36 -26 0 0 0.15 0.15 {}
T {inn} -36 14 0 0 0.15 0.15 {}
T {outp} 42 -22 0 0 0.15 0.15 {}
T {outn} 42 12 0 0 0.15 0.15 {}
T {vcm} -58 -74 0 0 0.15 0.15 {}
T {ib} -58 62 0 0 0.15 0.15 {}
T {trim} 24 44 0 0 0.15 0.15 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
