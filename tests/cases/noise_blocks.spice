* mixer_quad
.subckt mixer_quad mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss
XM1 mix_p lo_0 i_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=12
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM5 mix_n lo_0 i_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=12 mult=1 m=1
.ends mixer_quad

* bias_mirror
.subckt bias_mirror ibias ib_i ib_q vcm vdd vss
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=2
XR3 vss vcm vss sky130_fd_pr__res_high_po w=1 l=25 mult=1 m=1
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=2 m=2
.ends bias_mirror

* tia_ota
.subckt tia_ota inp inn outp outn vcm ib vdd vss
XM1P xa inp tail tail sky130_fd_pr__pfet_01v8_lvt l=1.0 w=80 nf=8
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2
XRZP zp xa vss sky130_fd_pr__res_high_po w=1 l=14.6 mult=1 m=1
.ends tia_ota
