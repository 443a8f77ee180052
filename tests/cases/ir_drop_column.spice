* Three pfet source stripes: A and B share a via stack up to the straps at A's x, C is fed from a second vdd pin

X1 out in vdd.t1 vdd.t9 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
X2 out in vdd.t2 vdd.t9 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
X3 out in vdd.t3 vdd.t9 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
R1 vdd.t1 vdd.n1 10
R2 vdd.n1 vdd.n2 60
R3 vdd.n2 vdd.n3 3
R4 vdd.n3 vdd.n10 2
R5 vdd.n10 vdd 1
R6 vdd.n10 vdd.n11 1
R7 vdd.n2 vdd.n4 0.5
R8 vdd.t2 vdd.n5 10
R9 vdd.n5 vdd.n4 60
R10 vdd.t3 vdd.n7 10
R11 vdd.n7 vdd.n8 60
R12 vdd.n8 vdd 1
