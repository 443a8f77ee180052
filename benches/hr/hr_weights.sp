* hr_weights: gain of each path TIA into the recombined I and Q outputs, one path driven at a time
.include spice/tia.spice
.include benches/common/gain_enables.spice

vdd vdd 0 {vdd}
* the TIAs' trim, from the operating point's decision; --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {max(trim, sensed_trim)*vdd}
iref vdd ibias 20u
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd 0 bias_mirror_hr
xsense_en sense_en vdd 0 sense_enable
xsense sense_en ib_s weak vdd 0 gm_sense

* path TIAs and the recombiner
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd 0 tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* path drive
* Each input gets a differential current through 500 ohm, about the
* switched-capacitor resistance that the running mixer shows a path at
* baseband, so the TIA input impedance counts as it does in the receiver.
rsource_0 p0_p p0_n 500
rsource_45 p45_p p45_n 500
rsource_90 p90_p p90_n 500
rsource_135 p135_p p135_n 500
idrive_0 p0_n p0_p dc 0 ac 0
idrive_45 p45_n p45_p dc 0 ac 0
idrive_90 p90_n p90_p dc 0 ac 0
idrive_135 p135_n p135_p dc 0 ac 0

.control
* the sensor's decision at an operating point with sense_en high; the
* analysis then runs with sense_en low and the decision on the TIAs' trim
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xsense.out_high) - v(xsense.out_low))
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim = $&sensed"
alterparam sense=0
alterparam sensed_trim=$&sensed
reset
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_vecnames
set wr_singlescale

alter @idrive_0[acmag]=1
ac lin 10 100e3 1e6
let v_i = v(bb_ip) - v(bb_in)
let v_q = v(bb_qp) - v(bb_qn)
wrdata weights_0.txt v_i v_q
destroy all
alter @idrive_0[acmag]=0

alter @idrive_45[acmag]=1
ac lin 10 100e3 1e6
let v_i = v(bb_ip) - v(bb_in)
let v_q = v(bb_qp) - v(bb_qn)
wrdata weights_45.txt v_i v_q
destroy all
alter @idrive_45[acmag]=0

alter @idrive_90[acmag]=1
ac lin 10 100e3 1e6
let v_i = v(bb_ip) - v(bb_in)
let v_q = v(bb_qp) - v(bb_qn)
wrdata weights_90.txt v_i v_q
destroy all
alter @idrive_90[acmag]=0

alter @idrive_135[acmag]=1
ac lin 10 100e3 1e6
let v_i = v(bb_ip) - v(bb_in)
let v_q = v(bb_qp) - v(bb_qn)
wrdata weights_135.txt v_i v_q
.endc
.end
