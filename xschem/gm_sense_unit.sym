v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 10 0 20 0 {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
L 4 -20 20 -5 20 {}
L 4 -5 20 -5 10 {}
L 4 -20 -20 -5 -20 {}
L 4 -5 -20 -5 -10 {}
P 4 4 -10 -15 -10 15 10 0 -10 -15 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=in dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=out dir=inout}
B 5 -22.5 17.5 -17.5 22.5 {name=en dir=inout}
B 5 -22.5 -22.5 -17.5 -17.5 {name=en_b dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} 5 -25 0 0 0.2 0.2 {}
T {units=@units} 5 15 0 0 0.15 0.15 {}
T {en} -18 22 0 0 0.12 0.12 {}
T {en_b} -18 -30 0 0 0.12 0.12 {}
