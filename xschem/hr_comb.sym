v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=v0_p dir=inout}
T {v0_p} -56 -76 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=v0_n dir=inout}
T {v0_n} -56 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=v45_p dir=inout}
T {v45_p} -56 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=v45_n dir=inout}
T {v45_n} -56 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=v90_p dir=inout}
T {v90_p} -56 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=v90_n dir=inout}
T {v90_n} -56 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=v135_p dir=inout}
T {v135_p} -56 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=v135_n dir=inout}
T {v135_n} -56 64 0 0 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=bb_ip dir=inout}
T {bb_ip} 56 -76 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=bb_in dir=inout}
T {bb_in} 56 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bb_qp dir=inout}
T {bb_qp} 56 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bb_qn dir=inout}
T {bb_qn} 56 -16 0 1 0.15 0.15 {}
L 4 -20 90 -20 110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=vss dir=inout}
T {vss} -16 74 0 0 0.15 0.15 {}
T {@name} -56 -110 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.2 0.2 {}
