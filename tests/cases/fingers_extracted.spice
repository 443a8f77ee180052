* two 4-finger units and one dummy of a small core, extracted
.subckt core in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.4 ps=3.0 w=1.25 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X3 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.0 as=0.2 ps=1.5 w=1.25 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.4 ps=3.0 w=1.25 l=0.15
X5 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X6 out in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X7 vss in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.0 as=0.2 ps=1.5 w=1.25 l=0.15
X8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.3 ps=2.0 w=1.25 l=0.15
X9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.3 ps=2.0 w=1.25 l=0.15
X10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.3 ps=2.0 w=1.25 l=0.15
X11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.0 as=0.3 ps=2.0
+ w=1.25 l=0.15
X12 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 out vss 1.5f
C1 in out 0.25f
.ends core
