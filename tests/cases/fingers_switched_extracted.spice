* three switched units of a small core, extracted: two on en_a, one on en_b
.subckt core in out en_a en_b vdd vss
X0 out in s1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X1 s1 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X2 out in s1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X3 s1 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X4 s1 en_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X5 vss en_a s1 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X6 s1 en_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X7 vss en_a s1 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X8 out in s2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X9 s2 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X10 out in s2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X11 s2 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X12 s2 en_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X13 vss en_a s2 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X14 s2 en_a vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X15 vss en_a s2 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X16 out in s3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X17 s3 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X18 out in s3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X19 s3 in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.25 l=0.15
X20 s3 en_b vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X21 vss en_b s3 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X22 s3 en_b vss vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
X23 vss en_b s3 vss sky130_fd_pr__nfet_01v8_lvt ad=4.5 pd=31 as=4.5 ps=31 w=30 l=0.15
C0 s1 s2 0.1f
C1 s2 vss 2f
C2 s3 out 0.3f
.ends core
