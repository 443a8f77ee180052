* power_split: supply power of each block at the operating point, I switches held on
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice
.include spice/tia.spice

* The blocks are joined here as lnta_rx joins them, each with a zero-volt
* meter in its vdd pin; the post script checks the instances against lnta_rx.
vdd vdd 0 {vdd}
vmeter_ref vdd vdd_ref 0
iref vdd_ref ibias 20u

vlo_0 lo_0_drive 0 {vlo}
vlo_90 lo_90_drive 0 0
vlo_180 lo_180_drive 0 0
vlo_270 lo_270_drive 0 0
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

vrf source 0 dc 0
rsource source rf_in 50

xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xsense_en sense_en vdd 0 sense_enable
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd_core 0 vcore lnta_core
xfeed trim vdd_core vcore 0 core_feed
* core_feed's trim from the operating point's decision
xtrim trim vdd_core 0 trim_level
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n 0 mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i trim vdd_tia_i 0 tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q trim vdd_tia_q 0 tia
xbias ibias ib_i ib_q ib_s vcm vdd_bias 0 bias_mirror
xsense sense_en ib_s weak vdd_bias 0 gm_sense

vmeter_core vdd vdd_core 0
vmeter_tia_i vdd vdd_tia_i 0
vmeter_tia_q vdd vdd_tia_q 0
vmeter_bias vdd vdd_bias 0

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

.control
* the sensor's decision at an operating point with sense_en high, then the
* analysis with sense_en low
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xsense.out_high) - v(xsense.out_low))
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim = $&sensed"
alterparam sensed_trim=$&sensed
alterparam sense=0
reset
op
print v(vdd) i(vdd) i(vmeter_core) i(vmeter_tia_i) i(vmeter_tia_q) i(vmeter_bias) i(vmeter_ref) > power_op.txt
print v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vcm) >> power_op.txt
.endc
.end
