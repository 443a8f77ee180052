* cells
.subckt lnta_core rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd vss vcore
Xm0 out_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 mult=24 m=24
.ends
