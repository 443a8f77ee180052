v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 0 120 0 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=mix_p dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=mix_n dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=lo_0 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=lo_45 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lo_90 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=lo_135 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=lo_180 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=lo_225 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=lo_270 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=lo_315 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=p0_p dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=p0_n dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=p45_p dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=p45_n dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=p90_p dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=p90_n dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=p135_p dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=p135_n dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {mix_p} -75 -107 0 0 0.15 0.15 {}
T {mix_n} -75 -87 0 0 0.15 0.15 {}
T {lo_0} -75 -57 0 0 0.15 0.15 {}
T {lo_45} -75 -37 0 0 0.15 0.15 {}
T {lo_90} -75 -17 0 0 0.15 0.15 {}
T {lo_135} -75 3 0 0 0.15 0.15 {}
T {lo_180} -75 23 0 0 0.15 0.15 {}
T {lo_225} -75 43 0 0 0.15 0.15 {}
T {lo_270} -75 63 0 0 0.15 0.15 {}
T {lo_315} -75 83 0 0 0.15 0.15 {}
T {p0_p} 75 -97 0 1 0.15 0.15 {}
T {p0_n} 75 -77 0 1 0.15 0.15 {}
T {p45_p} 75 -47 0 1 0.15 0.15 {}
T {p45_n} 75 -27 0 1 0.15 0.15 {}
T {p90_p} 75 3 0 1 0.15 0.15 {}
T {p90_n} 75 23 0 1 0.15 0.15 {}
T {p135_p} 75 53 0 1 0.15 0.15 {}
T {p135_n} 75 73 0 1 0.15 0.15 {}
T {vss} 4 104 0 0 0.15 0.15 {}
T {@name} -20 -140 0 0 0.2 0.2 {}
T {@symname} -30 124 0 0 0.2 0.2 {}
