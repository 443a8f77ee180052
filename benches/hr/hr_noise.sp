* hr_noise: I output noise of the recombined baseband from 1 to 90 kHz, per element
.include spice/tia.spice
.include benches/common/gain_enables.spice

vdd vdd 0 {vdd}
iref vdd ibias 20u
* the TIAs' trim from the operating point's decision
xtrim trim vdd 0 trim_level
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

* path inputs
* Each input sees the running mixer's baseband source resistance, 500 ohm
* differential. It is noiseless here because its noise is the LNTA's and the
* mixer's, which the RF part of the estimate counts.
rsource_0 p0_p p0_n 500 noisy=0
rsource_45 p45_p p45_n 500 noisy=0
rsource_90 p90_p p90_n 500 noisy=0
rsource_135 p135_p p135_n 500 noisy=0
idrive_0 p0_n p0_p dc 0 ac 1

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
set wr_vecnames
set wr_singlescale
ac lin 1 10e3 10e3
let v_i = v(bb_ip) - v(bb_in)
wrdata noise_gain.txt v_i
noise v(bb_ip,bb_in) idrive_0 lin 90 1e3 90e3 1
setplot noise2
print all > noise_totals.txt
destroy all

* path 0's OTA input noise: its devices' output noise over the gain from its
* input probe, on a 1 kHz grid that holds 10 and 100 kHz
alter @idrive_0[acmag]=0
alter @v.xtia_0.vin_probe_p[acmag]=1
ac lin 100 1e3 100e3
let v_i = v(bb_ip) - v(bb_in)
wrdata ota_gain.txt v_i
destroy all
alter @v.xtia_0.vin_probe_p[acmag]=0
alter @idrive_0[acmag]=1
noise v(bb_ip,bb_in) idrive_0 lin 100 1e3 100e3 1
setplot noise1
wrdata ota_spectra.txt all
.endc
.end
