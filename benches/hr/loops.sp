* loops: lnta_rx_hr held on, each loop broken by double injection at its zero-volt probe
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

* The blocks are joined here as lnta_rx_hr joins them, so that the Am loop's
* and the banks' probe nodes (rf, gate_n, gate_p) can take an injected current.
vdd vdd 0 {vdd}
* the trim on core_feed and the TIAs, from the operating point's decision;
* --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {max(trim, sensed_trim)*vdd}
iref vdd ibias 20u
vrf source 0 dc 0 ac 0
rsource source rf_in 50

* held on: lo_0 high, the other seven low, each through 25 ohm
vlo_0 lo_0_drive 0 {vlo}
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45 0 25
rlo_90 lo_90 0 25
rlo_135 lo_135 0 25
rlo_180 lo_180 0 25
rlo_225 lo_225 0 25
rlo_270 lo_270 0 25
rlo_315 lo_315 0 25

xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xsense_en sense_en vdd 0 sense_enable
xcore rf rf_fb am_out gate_n gate_n_fb gate_p gate_p_fb out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed trim vdd vcore 0 core_feed

* loop probes between the core's feedback ports and the nodes they close on,
* each with its p pin on the driver side
vam_probe rf_fb rf 0
vbn_probe gate_n_fb gate_n 0
vbp_probe gate_p_fb gate_p 0

xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 mixer_oct
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd 0 tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd 0 bias_mirror_hr
xsense sense_en ib_s weak vdd 0 gm_sense

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* current injection, idle until a run sets its AC magnitude
iinj_rf 0 rf dc 0 ac 0
iinj_gate_n 0 gate_n dc 0 ac 0
iinj_gate_p 0 gate_p dc 0 ac 0
iinj_0p 0 v0_p dc 0 ac 0
iinj_0n 0 v0_n dc 0 ac 0
iinj_45p 0 v45_p dc 0 ac 0
iinj_45n 0 v45_n dc 0 ac 0
iinj_90p 0 v90_p dc 0 ac 0
iinj_90n 0 v90_n dc 0 ac 0
iinj_135p 0 v135_p dc 0 ac 0
iinj_135n 0 v135_n dc 0 ac 0

* current injection at the OTAs' load gates, by their node names inside the cells
iinj_cmx_0 0 xtia_0.xota.cmx_load dc 0 ac 0
iinj_cmx_45 0 xtia_45.xota.cmx_load dc 0 ac 0
iinj_cmx_90 0 xtia_90.xota.cmx_load dc 0 ac 0
iinj_cmx_135 0 xtia_135.xota.cmx_load dc 0 ac 0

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
set wr_vecnames
set wr_singlescale

* Tv = -v_driver/v_load with the probe driven; Ti = i_driver/i_load with 1 A
* into the node, both currents leaving it. Each probe's p pin is on its driver side.

* Am loop: Rf drives, the rf node loads
alter @vam_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(rf_fb)/v(rf)
wrdata am_tv.txt tv
alter @vam_probe[acmag]=0
alter @iinj_rf[acmag]=1
ac dec 20 100 20e9
let ti = -i(vam_probe)/(1 + i(vam_probe))
wrdata am_ti.txt ti
alter @iinj_rf[acmag]=0

* gmn bank self-bias: Rbn drives, gate_n loads
alter @vbn_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(gate_n_fb)/v(gate_n)
wrdata gmn_bias_tv.txt tv
alter @vbn_probe[acmag]=0
alter @iinj_gate_n[acmag]=1
ac dec 20 100 20e9
let ti = -i(vbn_probe)/(1 + i(vbn_probe))
wrdata gmn_bias_ti.txt ti
alter @iinj_gate_n[acmag]=0

* gmp bank self-bias: Rbp drives, gate_p loads
alter @vbp_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(gate_p_fb)/v(gate_p)
wrdata gmp_bias_tv.txt tv
alter @vbp_probe[acmag]=0
alter @iinj_gate_p[acmag]=1
ac dec 20 100 20e9
let ti = -i(vbp_probe)/(1 + i(vbp_probe))
wrdata gmp_bias_ti.txt ti
alter @iinj_gate_p[acmag]=0

* path 0 differential loop: the OTA output drives, R_F and C_F load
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

* path 0 common-mode loop: the outputs drive, the CM sense loads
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

* path 45 differential loop: the OTA output drives, R_F and C_F load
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

* path 45 common-mode loop: the outputs drive, the CM sense loads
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
alter @v.xtia_45.xota.vcm_probe_p[acmag]=0
alter @v.xtia_45.xota.vcm_probe_n[acmag]=0

* path 90 differential loop: the OTA output drives, R_F and C_F load
alter @v.xtia_90.vfb_probe_p[acmag]=1
alter @v.xtia_90.vfb_probe_n[acmag]=1
alter @v.xtia_90.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(v90_p) - v(v90_n))/(v(xtia_90.fbp) - v(xtia_90.fbn))
wrdata tia_90_dm_tv.txt tv
alter @v.xtia_90.vfb_probe_p[acmag]=0
alter @v.xtia_90.vfb_probe_n[acmag]=0
alter @iinj_90p[acmag]=1
alter @iinj_90n[acmag]=1
alter @iinj_90n[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_90.vfb_probe_p) - i(v.xtia_90.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_90_dm_ti.txt ti

* path 90 common-mode loop: the outputs drive, the CM sense loads
alter @iinj_90n[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_90.xota.vcm_probe_p) + i(v.xtia_90.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_90_cm_ti.txt ti
alter @iinj_90p[acmag]=0
alter @iinj_90n[acmag]=0
alter @v.xtia_90.xota.vcm_probe_p[acmag]=1
alter @v.xtia_90.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(v90_p) + v(v90_n))/(v(xtia_90.xota.senp) + v(xtia_90.xota.senn))
wrdata tia_90_cm_tv.txt tv
alter @v.xtia_90.xota.vcm_probe_p[acmag]=0
alter @v.xtia_90.xota.vcm_probe_n[acmag]=0

* path 135 differential loop: the OTA output drives, R_F and C_F load
alter @v.xtia_135.vfb_probe_p[acmag]=1
alter @v.xtia_135.vfb_probe_n[acmag]=1
alter @v.xtia_135.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(v135_p) - v(v135_n))/(v(xtia_135.fbp) - v(xtia_135.fbn))
wrdata tia_135_dm_tv.txt tv
alter @v.xtia_135.vfb_probe_p[acmag]=0
alter @v.xtia_135.vfb_probe_n[acmag]=0
alter @iinj_135p[acmag]=1
alter @iinj_135n[acmag]=1
alter @iinj_135n[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_135.vfb_probe_p) - i(v.xtia_135.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_135_dm_ti.txt ti

* path 135 common-mode loop: the outputs drive, the CM sense loads
alter @iinj_135n[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_135.xota.vcm_probe_p) + i(v.xtia_135.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_135_cm_ti.txt ti
alter @iinj_135p[acmag]=0
alter @iinj_135n[acmag]=0
alter @v.xtia_135.xota.vcm_probe_p[acmag]=1
alter @v.xtia_135.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(v135_p) + v(v135_n))/(v(xtia_135.xota.senp) + v(xtia_135.xota.senn))
wrdata tia_135_cm_tv.txt tv
alter @v.xtia_135.xota.vcm_probe_p[acmag]=0
alter @v.xtia_135.xota.vcm_probe_n[acmag]=0

* path 0 first-stage common-mode loop: R1 and CR drive cmx, the loads' gates load
alter @v.xtia_0.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_0.xota.cmx)/v(xtia_0.xota.cmx_load)
wrdata tia_0_cmx_tv.txt tv
alter @v.xtia_0.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_0[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_0.xota.vcmx_probe)/(1 + i(v.xtia_0.xota.vcmx_probe))
wrdata tia_0_cmx_ti.txt ti
alter @iinj_cmx_0[acmag]=0

* path 45 first-stage common-mode loop: R1 and CR drive cmx, the loads' gates load
alter @v.xtia_45.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_45.xota.cmx)/v(xtia_45.xota.cmx_load)
wrdata tia_45_cmx_tv.txt tv
alter @v.xtia_45.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_45[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_45.xota.vcmx_probe)/(1 + i(v.xtia_45.xota.vcmx_probe))
wrdata tia_45_cmx_ti.txt ti
alter @iinj_cmx_45[acmag]=0

* path 90 first-stage common-mode loop: R1 and CR drive cmx, the loads' gates load
alter @v.xtia_90.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_90.xota.cmx)/v(xtia_90.xota.cmx_load)
wrdata tia_90_cmx_tv.txt tv
alter @v.xtia_90.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_90[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_90.xota.vcmx_probe)/(1 + i(v.xtia_90.xota.vcmx_probe))
wrdata tia_90_cmx_ti.txt ti
alter @iinj_cmx_90[acmag]=0

* path 135 first-stage common-mode loop: R1 and CR drive cmx, the loads' gates load
alter @v.xtia_135.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_135.xota.cmx)/v(xtia_135.xota.cmx_load)
wrdata tia_135_cmx_tv.txt tv
alter @v.xtia_135.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_135[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_135.xota.vcmx_probe)/(1 + i(v.xtia_135.xota.vcmx_probe))
wrdata tia_135_cmx_ti.txt ti
alter @iinj_cmx_135[acmag]=0
.endc
.end
