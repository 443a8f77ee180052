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
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 40 -140 40 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rf dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rf_fb dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=am_out dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=gate_n dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=gate_n_fb dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=gate_p dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=gate_p_fb dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=out_p dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=seg_en_0 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=seg_en_1 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=vcore dir=inout}
T {rf} -75 -107 0 0 0.2 0.2 {}
T {rf_fb} -75 -87 0 0 0.2 0.2 {}
T {am_out} -75 -47 0 0 0.2 0.2 {}
T {gate_n} -75 -7 0 0 0.2 0.2 {}
T {gate_n_fb} -75 13 0 0 0.2 0.2 {}
T {gate_p} -75 53 0 0 0.2 0.2 {}
T {gate_p_fb} -75 73 0 0 0.2 0.2 {}
T {out_n} 75 -27 0 1 0.2 0.2 {}
T {out_p} 75 13 0 1 0.2 0.2 {}
T {seg_en_0} 75 53 0 1 0.2 0.2 {}
T {seg_en_1} 75 73 0 1 0.2 0.2 {}
T {vdd} 5 -117 0 0 0.2 0.2 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {vcore} 45 -117 0 0 0.2 0.2 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
T {lnta_core} -30 -5 0 0 0.25 0.25 {}
