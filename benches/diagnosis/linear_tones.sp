* linear_tones: as held_tones, with linear resistors in place of the held-on I switches
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice
.include spice/tia.spice

* available power of each tone, dBm
.param level=-30
vdd vdd 0 {vdd}
iref vdd ibias 20u

vtone_low source between dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961e6)
vtone_high between 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961.2e6)
rsource source rf_in 50

* lnta_rx's blocks, with the mixer left out. The switches' own distortion is
* what this what-if removes, so each held-on switch is an ideal resistor at
* the on-resistance that the model testbench fits at tt (14.2 ohm); the Q
* paths are open, as their switches are held off.
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from the sensor's decision
xtrim core_trim vdd 0 trim_level
rswitch_p mix_p i_p 14.2
rswitch_n mix_n i_n 14.2
xtia_i i_p i_n bb_ip bb_in vcm ib_i core_trim vdd 0 tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q core_trim vdd 0 tia
xbias ibias ib_i ib_q ib_s vcm vdd 0 bias_mirror

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op_blocks.spice
source benches/common/sense_decision.spice
save v(source) v(rf_in) v(mix_p) v(mix_n) v.xcpl.vmix_p#branch v.xcpl.vmix_n#branch
set wr_vecnames
set wr_singlescale
tran 10p 5.5u 0 10p
wrdata tones.txt v(source) v(rf_in) v(mix_p) v(mix_n) i(v.xcpl.vmix_p) i(v.xcpl.vmix_n)
.endc
.end
