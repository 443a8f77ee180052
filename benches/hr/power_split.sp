* power_split of lnta_rx_hr: supply power of each block at the operating point, path 0 held on
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include benches/common/gain_enables.spice
.include spice/tia.spice

* The blocks are joined here as lnta_rx_hr joins them, each with a zero-volt
* meter in its vdd pin; the post script checks the instances against lnta_rx_hr.
vdd vdd 0 {vdd}
vmeter_ref vdd vdd_ref 0
iref vdd_ref ibias 20u

vlo_0 lo_0_drive 0 {vlo}
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45 0 25
rlo_90 lo_90 0 25
rlo_135 lo_135 0 25
rlo_180 lo_180 0 25
rlo_225 lo_225 0 25
rlo_270 lo_270 0 25
rlo_315 lo_315 0 25

vrf source 0 dc 0
rsource source rf_in 50

xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xsense_en sense_en vdd 0 sense_enable
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd_core 0 vcore lnta_core
xfeed trim vdd_core vcore 0 core_feed
* core_feed's trim from the operating point's decision
xtrim trim vdd_core 0 trim_level
xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 mixer_oct
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd_tia_0 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd_tia_45 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd_tia_90 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd_tia_135 0 tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd_bias 0 bias_mirror_hr
xsense sense_en ib_s weak vdd_bias 0 gm_sense

vmeter_core vdd vdd_core 0
vmeter_tia_0 vdd vdd_tia_0 0
vmeter_tia_45 vdd vdd_tia_45 0
vmeter_tia_90 vdd vdd_tia_90 0
vmeter_tia_135 vdd vdd_tia_135 0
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
print v(vdd) i(vdd) i(vmeter_core) i(vmeter_tia_0) i(vmeter_tia_45) i(vmeter_tia_90) i(vmeter_tia_135) i(vmeter_bias) i(vmeter_ref) > power_op.txt
print v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vcm) >> power_op.txt
.endc
.end
