v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 80 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=inout}
T {ibias} -56 -46 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ib_0 dir=inout}
T {ib_0} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ib_45 dir=inout}
T {ib_45} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_90 dir=inout}
T {ib_90} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=ib_135 dir=inout}
T {ib_135} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=ib_s dir=inout}
T {ib_s} 56 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=vcm dir=inout}
T {vcm} 56 54 0 1 0.15 0.15 {}
L 4 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
T {vdd} -16 64 0 0 0.15 0.15 {}
L 4 20 80 20 100 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {vss} 24 64 0 0 0.15 0.15 {}
T {@name} -56 -80 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.2 0.2 {}
