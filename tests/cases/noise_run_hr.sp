* rf_noise case of lnta_rx_hr: the receiver's upper levels around the core, one device for each block outside it
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
.param vdd=1.8
.param running=0

.subckt rx_couplers rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss
xc_in rf rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=31 mult=16 m=16
xc_gn gate_n rf sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=9 m=9
xc_gp gate_p am_out sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 mult=3 m=3
xc_op out_p cop sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=18 m=18
xc_on out_n con sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=18 m=18
vmix_p cop mix_p 0
vmix_n con mix_n 0
.ends rx_couplers

.subckt lnta_rx_hr rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss lnta_core
xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss mixer_oct
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 vdd vss tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 vdd vss tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 vdd vss tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 vdd vss tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn vss hr_comb
xbias ibias ib_0 ib_45 ib_90 ib_135 vcm vdd vss bias_mirror_hr
.ends lnta_rx_hr

.subckt tia_hr inp inn outp outn vcm ib vdd vss
vin_probe_p inp ota_p 0
xota ota_p inn outp outn vcm ib vdd vss tia_ota_hr
xrfp outp inn vss sky130_fd_pr__res_high_po w=5.73 l=27.9
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=13 m=13
.ends tia_hr

.subckt lo_oct lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 vss running=1
blo_0 lo_0_drive vss v=vlo*(1 - running)
rlo_0 lo_0_drive lo_0 25
rlo_45 vss lo_45 25
.ends lo_oct

vdd vdd 0 {vdd}
iref vdd ibias 20u
xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct running={running}
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn vdd vdd ibias vdd 0 lnta_rx_hr
cload_ip bb_ip 0 2p
vrf source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15
hd_p id_half 0 v.xrx.xcpl.vmix_p 0.5
hd_n id_out id_half v.xrx.xcpl.vmix_n -0.5

.control
noise v(id_out) vrf lin 1 960e6 960e6 1
print all > noise_contributions.txt
.endc
.end
