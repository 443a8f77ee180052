* lnta_core, flat as the extraction writes it: renumbered devices, port order and net names kept
.subckt lnta_core rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X1 out_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=10 l=0.35
X2 out_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
XR3 am_out rf_fb vss sky130_fd_pr__res_high_po w=5.73 l=3.57
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=10 l=0.35
X5 out_n gate_n_fb vss sky130_fd_pr__res_high_po w=0.69 l=136
X6 out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X7 out_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=10 l=0.35
X8 out_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X9 gate_p_fb out_p vss sky130_fd_pr__res_high_po w=0.69 l=680
Xm17 am_out rf vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
Xm18 am_out rf vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=10 l=0.35
X11 out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=5 l=0.15
X12 out_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=10 l=0.35
C0 am_out vss 48.1f
C1 a_1210_388# vss 3.2f
C2 out_n out_p 1.9f
.ends
