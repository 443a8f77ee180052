* rf_noise case: the receiver's upper levels around the core, one device for each block outside it
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
.param vdd=1.8

.subckt rx_couplers rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss
xc_in rf rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=31 mult=16 m=16
xc_gn gate_n rf sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=6 m=6
xc_gp gate_p am_out sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 mult=2 m=2
xc_op out_p cop sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=12 m=12
xc_on out_n con sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=12 m=12
vmix_p cop mix_p 0
vmix_n con mix_n 0
.ends rx_couplers

.subckt lnta_rx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss lnta_core
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i vdd vss tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q vdd vss tia
xbias ibias ib_i ib_q vcm vdd vss bias_mirror
.ends lnta_rx

.subckt tia inp inn outp outn vcm ib vdd vss
xota inp inn outp outn vcm ib vdd vss tia_ota
xrfp outp inn vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=44 m=44
.ends tia

vdd vdd 0 {vdd}
iref vdd ibias 20u
vlo_0 lo_0_drive 0 {vdd}
rlo_0 lo_0_drive lo_0 25
rlo_90 0 lo_90 25
rlo_180 0 lo_180 25
rlo_270 0 lo_270 25
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn vdd vdd ibias vdd 0 lnta_rx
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
