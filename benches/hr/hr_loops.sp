* hr_loops: the path TIAs' loops broken by double injection at their probes, into hr_comb
.include spice/tia.spice
.include benches/common/gain_enables.spice

.param source_ohm=500

vdd vdd 0 {vdd}
iref vdd ibias 20u
* the TIAs' trim from the operating point's decision
xtrim trim vdd 0 trim_level
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd 0 bias_mirror_hr
xsense_en sense_en vdd 0 sense_enable
xsense sense_en ib_s weak vdd 0 gm_sense

* path TIAs, each on a supply probe of its own, and the recombiner
vsupply_0 vdd vdd_0 0
vsupply_45 vdd vdd_45 0
vsupply_90 vdd vdd_90 0
vsupply_135 vdd vdd_135 0
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd_0 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd_45 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd_90 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd_135 0 tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* the running mixer's baseband source resistance across each path's inputs
rsource_0 p0_p p0_n {source_ohm}
rsource_45 p45_p p45_n {source_ohm}
rsource_90 p90_p p90_n {source_ohm}
rsource_135 p135_p p135_n {source_ohm}

* current injection at the TIA outputs, idle until a run sets its AC magnitude
iinj_0p 0 v0_p dc 0 ac 0
iinj_0n 0 v0_n dc 0 ac 0
iinj_45p 0 v45_p dc 0 ac 0
iinj_45n 0 v45_n dc 0 ac 0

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

* supply power of each TIA, with the 40 uA that its ib diode passes to the mirror
op
let tia_0_mw = i(vsupply_0)*v(vdd)*1000
let tia_45_mw = i(vsupply_45)*v(vdd)*1000
let tia_90_mw = i(vsupply_90)*v(vdd)*1000
let tia_135_mw = i(vsupply_135)*v(vdd)*1000
let baseband_mw = -i(vdd)*v(vdd)*1000
print tia_0_mw tia_45_mw tia_90_mw tia_135_mw baseband_mw > supply.txt
destroy all

* Tv = -v_driver/v_load with the probe driven; Ti = i_driver/i_load with 1 A
* into each output, both currents leaving it. Path 0 drives the sqrt2 branch
* and the dummy, path 45 two unit branches.

* path 0 differential loop
alter @v.xtia_0.vfb_probe_p[acmag]=1
alter @v.xtia_0.vfb_probe_n[acmag]=1
alter @v.xtia_0.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(v0_p) - v(v0_n))/(v(xtia_0.fbp) - v(xtia_0.fbn))
wrdata tia_0_dm_tv.txt tv
alter @v.xtia_0.vfb_probe_p[acmag]=0
alter @v.xtia_0.vfb_probe_n[acmag]=0
alter @iinj_0p[acmag]=1
alter @iinj_0n[acmag]=1
alter @iinj_0n[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_0.vfb_probe_p) - i(v.xtia_0.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_0_dm_ti.txt ti

* path 0 common-mode loop
alter @iinj_0n[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_0.xota.vcm_probe_p) + i(v.xtia_0.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_0_cm_ti.txt ti
alter @iinj_0p[acmag]=0
alter @iinj_0n[acmag]=0
alter @v.xtia_0.xota.vcm_probe_p[acmag]=1
alter @v.xtia_0.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(v0_p) + v(v0_n))/(v(xtia_0.xota.senp) + v(xtia_0.xota.senn))
wrdata tia_0_cm_tv.txt tv
alter @v.xtia_0.xota.vcm_probe_p[acmag]=0
alter @v.xtia_0.xota.vcm_probe_n[acmag]=0

* path 45 differential loop
alter @v.xtia_45.vfb_probe_p[acmag]=1
alter @v.xtia_45.vfb_probe_n[acmag]=1
alter @v.xtia_45.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(v45_p) - v(v45_n))/(v(xtia_45.fbp) - v(xtia_45.fbn))
wrdata tia_45_dm_tv.txt tv
alter @v.xtia_45.vfb_probe_p[acmag]=0
alter @v.xtia_45.vfb_probe_n[acmag]=0
alter @iinj_45p[acmag]=1
alter @iinj_45n[acmag]=1
alter @iinj_45n[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_45.vfb_probe_p) - i(v.xtia_45.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_45_dm_ti.txt ti

* path 45 common-mode loop
alter @iinj_45n[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_45.xota.vcm_probe_p) + i(v.xtia_45.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_45_cm_ti.txt ti
alter @iinj_45p[acmag]=0
alter @iinj_45n[acmag]=0
alter @v.xtia_45.xota.vcm_probe_p[acmag]=1
alter @v.xtia_45.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(v45_p) + v(v45_n))/(v(xtia_45.xota.senp) + v(xtia_45.xota.senn))
wrdata tia_45_cm_tv.txt tv
.endc
.end
