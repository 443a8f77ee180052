* loops: each loop broken by double injection at its zero-volt probe, I switches held on
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice
.include spice/tia.spice

* The blocks are joined here as lnta_rx joins them, so that the Am loop's and
* the banks' probe nodes (rf, gate_n, gate_p) can take an injected current.
vdd vdd 0 {vdd}
* the trim on core_feed and the TIAs, from the operating point's decision;
* --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {max(trim, sensed_trim)*vdd}
iref vdd ibias 20u
vrf source 0 dc 0 ac 0
rsource source rf_in 50

vlo_0 lo_0_drive 0 {vlo}
vlo_90 lo_90_drive 0 0
vlo_180 lo_180_drive 0 0
vlo_270 lo_270_drive 0 0
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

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
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n 0 mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i trim vdd 0 tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q trim vdd 0 tia
xbias ibias ib_i ib_q ib_s vcm vdd 0 bias_mirror
xsense sense_en ib_s weak vdd 0 gm_sense

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* current injection, idle until a run sets its AC magnitude
iinj_rf 0 rf dc 0 ac 0
iinj_gate_n 0 gate_n dc 0 ac 0
iinj_gate_p 0 gate_p dc 0 ac 0
iinj_ip 0 bb_ip dc 0 ac 0
iinj_in 0 bb_in dc 0 ac 0
iinj_qp 0 bb_qp dc 0 ac 0
iinj_qn 0 bb_qn dc 0 ac 0

* current injection at the OTAs' load gates, by their node names inside the cells
iinj_cmx_i 0 xtia_i.xota.cmx_load dc 0 ac 0
iinj_cmx_q 0 xtia_q.xota.cmx_load dc 0 ac 0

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

* TIA I differential loop: the OTA output drives, R_F and C_F load
alter @v.xtia_i.vfb_probe_p[acmag]=1
alter @v.xtia_i.vfb_probe_n[acmag]=1
alter @v.xtia_i.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(bb_ip) - v(bb_in))/(v(xtia_i.fbp) - v(xtia_i.fbn))
wrdata tia_i_dm_tv.txt tv
alter @v.xtia_i.vfb_probe_p[acmag]=0
alter @v.xtia_i.vfb_probe_n[acmag]=0
alter @iinj_ip[acmag]=1
alter @iinj_in[acmag]=1
alter @iinj_in[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_i.vfb_probe_p) - i(v.xtia_i.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_i_dm_ti.txt ti

* TIA I common-mode loop: the outputs drive, the CM sense loads
alter @iinj_in[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_i.xota.vcm_probe_p) + i(v.xtia_i.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_i_cm_ti.txt ti
alter @iinj_ip[acmag]=0
alter @iinj_in[acmag]=0
alter @v.xtia_i.xota.vcm_probe_p[acmag]=1
alter @v.xtia_i.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(bb_ip) + v(bb_in))/(v(xtia_i.xota.senp) + v(xtia_i.xota.senn))
wrdata tia_i_cm_tv.txt tv
alter @v.xtia_i.xota.vcm_probe_p[acmag]=0
alter @v.xtia_i.xota.vcm_probe_n[acmag]=0

* TIA Q differential loop: the OTA output drives, R_F and C_F load
alter @v.xtia_q.vfb_probe_p[acmag]=1
alter @v.xtia_q.vfb_probe_n[acmag]=1
alter @v.xtia_q.vfb_probe_n[acphase]=180
ac dec 20 100 20e9
let tv = -(v(bb_qp) - v(bb_qn))/(v(xtia_q.fbp) - v(xtia_q.fbn))
wrdata tia_q_dm_tv.txt tv
alter @v.xtia_q.vfb_probe_p[acmag]=0
alter @v.xtia_q.vfb_probe_n[acmag]=0
alter @iinj_qp[acmag]=1
alter @iinj_qn[acmag]=1
alter @iinj_qn[acphase]=180
ac dec 20 100 20e9
let branch = i(v.xtia_q.vfb_probe_p) - i(v.xtia_q.vfb_probe_n)
let ti = (2 - branch)/branch
wrdata tia_q_dm_ti.txt ti

* TIA Q common-mode loop: the outputs drive, the CM sense loads
alter @iinj_qn[acphase]=0
ac dec 20 100 20e9
let branch = i(v.xtia_q.xota.vcm_probe_p) + i(v.xtia_q.xota.vcm_probe_n)
let ti = (2 - branch)/branch
wrdata tia_q_cm_ti.txt ti
alter @iinj_qp[acmag]=0
alter @iinj_qn[acmag]=0
alter @v.xtia_q.xota.vcm_probe_p[acmag]=1
alter @v.xtia_q.xota.vcm_probe_n[acmag]=1
ac dec 20 100 20e9
let tv = -(v(bb_qp) + v(bb_qn))/(v(xtia_q.xota.senp) + v(xtia_q.xota.senn))
wrdata tia_q_cm_tv.txt tv
alter @v.xtia_q.xota.vcm_probe_p[acmag]=0
alter @v.xtia_q.xota.vcm_probe_n[acmag]=0

* TIA I first-stage common-mode loop: R1 drives cmx, the loads' gates load
alter @v.xtia_i.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_i.xota.cmx)/v(xtia_i.xota.cmx_load)
wrdata tia_i_cmx_tv.txt tv
alter @v.xtia_i.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_i[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_i.xota.vcmx_probe)/(1 + i(v.xtia_i.xota.vcmx_probe))
wrdata tia_i_cmx_ti.txt ti
alter @iinj_cmx_i[acmag]=0

* TIA Q first-stage common-mode loop: R1 drives cmx, the loads' gates load
alter @v.xtia_q.xota.vcmx_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(xtia_q.xota.cmx)/v(xtia_q.xota.cmx_load)
wrdata tia_q_cmx_tv.txt tv
alter @v.xtia_q.xota.vcmx_probe[acmag]=0
alter @iinj_cmx_q[acmag]=1
ac dec 20 100 20e9
let ti = -i(v.xtia_q.xota.vcmx_probe)/(1 + i(v.xtia_q.xota.vcmx_probe))
wrdata tia_q_cmx_ti.txt ti
alter @iinj_cmx_q[acmag]=0
.endc
.end
