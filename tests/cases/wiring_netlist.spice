* three nets with known wiring sums, one capacitor on a continuation line
.subckt core a b out_n out_p vss
X0 out_n a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X1 out_n vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 out_n vss 4.0e-14
Cw1 out_n out_p 1.5e-15
C2 out_p vss 0.25f
C3 out_p
+ a 2e-15
Cw4 a b 3p
.ends core
