* Gate networks of the three banks, each from its pin label to the channel edges

X1 am_out rf.t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X2 am_out rf.t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X3 am_out rf.t3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X4 out_n gate_n.t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X5 out_n gate_n.t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X6 out_n gate_n.t3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X7 out_n gate_n.t4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X8 out_p gate_p.t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
X9 out_p gate_p.t2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
X10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
R1 rf rf.n1 10
R2 rf.n1 rf.t1 20
R3 rf.n1 rf.t2 20
R4 rf.n1 rf.t3 30
R5 rf.t1 rf.t3 40
R6 gate_n gate_n.n1 5
R7 gate_n.n1 gate_n.t1 8
R8 gate_n.n1 gate_n.t2 8
R9 gate_n.n1 gate_n.t3 12
R10 gate_n.n1 gate_n.t4 12
R11 gate_p gate_p.t1 2
R12 gate_p gate_p.n1 3
R13 gate_p.n1 gate_p.t2 3
