* mixer_oct
.subckt mixer_oct mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss
XM1 mix_p lo_0 p0_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 mix_n lo_45 p45_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24 mult=1 m=1
.ends mixer_oct

* hr_comb
.subckt hr_comb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn vss
XR1 bb_ip v0_p vss sky130_fd_pr__res_high_po W=2 L=60 mult=17 m=17
XR13 dummy_0 v0_p vss sky130_fd_pr__res_high_po W=2 L=60 mult=7 m=7
.ends hr_comb

* bias_mirror_hr
.subckt bias_mirror_hr ibias ib_0 ib_45 ib_90 ib_135 vcm vdd vss
XM1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=2
XR3 vss vcm vss sky130_fd_pr__res_high_po w=1 l=25 mult=1 m=1
.ends bias_mirror_hr

* tia_ota_hr
.subckt tia_ota_hr inp inn outp outn vcm ib vdd vss
XM1P xa inp tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=960 nf=48
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=80 nf=2
.ends tia_ota_hr
