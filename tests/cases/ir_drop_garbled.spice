* Two pfet and two nfet units and a dummy of each, in Magic's flat resistance-extracted form

X1 out in vdd.t1 vdd.t3 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
X2 vdd.t2 in out vdd.t4 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
X3 vdd.t5 vdd.t6 vdd.t7 vdd.t8 sky130_fd_pr__pfet_01v8_lvt ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=0.35
X4 out in vss.t1 vss.t3 sky130_fd_pr__nfet_01v8_lvt ad=0.20625 pd=1.58 as=0.20625 ps=1.58 w=1.25 l=0.15
X5 vss.t2 in out vss.t4 sky130_fd_pr__nfet_01v8_lvt ad=0.20625 pd=1.58 as=0.20625 ps=1.58 w=1.25 l=0.15
X6 vss.t5 vss.t6 vss.t7 vss.t8 sky130_fd_pr__nfet_01v8_lvt ad=0.20625 pd=1.58 as=0.20625 ps=1.58 w=1.25 l=0.15
R1 vdd vdd.n1 2
R2 vdd.n1 vdd.n2 2
R3 vdd.t1 vdd.n3 10
R4 vdd.n3 vdd.n1 60
R5 vdd.t2 vdd.n4 10
R6 vdd.n4 vdd.n2 60
R7 vdd.n2 vdd.n6 2
R8 vdd.t7 vdd.n5 10
R9 vdd.t5 vdd.n5 10
R10 vdd.n5 vdd.n6 60
R11 vss vss.n1 1
R12 vss.n1 vss.n2 3,5
R13 vss.t1 vss.n3 8
R14 vss.n3 vss.n1 40
R15 vss.t2 vss.n4 8
R16 vss.n4 vss.n2 40
R17 vss.n2 vss.n6 3
R18 vss.t7 vss.n5 8
R19 vss.t5 vss.n5 8
R20 vss.n5 vss.n6 40
C1 out vss 1.5f **FLOATING
C2 vdd.n2 vss 0.25f
