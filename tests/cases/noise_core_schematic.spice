* lnta_core, hierarchical as xschem writes it, with fewer units
.subckt lnta_unit in out vdd vss
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=4 mult=1 m=1
.ends

.subckt lnta_core rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd vss
*.PININFO rf:B rf_fb:B am_out:B gate_n:B gate_n_fb:B gate_p:B gate_p_fb:B out_n:B out_p:B vdd:B vss:B
xam1 rf am_out vdd vss lnta_unit
xam2 rf am_out vdd vss lnta_unit
XRf rf_fb am_out vss sky130_fd_pr__res_high_po W=5.73 L=3.57 mult=1 m=1
xgn1 gate_n out_n vdd vss lnta_unit
xgn2 gate_n out_n vdd vss lnta_unit
XRbn gate_n_fb out_n vss sky130_fd_pr__res_high_po W=0.69 L=136 mult=1 m=1
XClag out_n vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xgp1 gate_p out_p vdd vss lnta_unit
XRbp gate_p_fb out_p vss sky130_fd_pr__res_high_po W=0.69 L=680 mult=1 m=1
.ends
