* im3_linearise: the linear equivalents that im3_split.sp puts in place of the LNTA, the mixer switches and the TIA output stages
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

* available power of each tone, dBm, as twotone.sp drives it
.param level=-30

vdd vdd 0 {vdd}
iref vdd ibias 20u
xenables seg_en_0 seg_en_1 vdd 0 gain_enables

* the extracted core with its input couplers, outputs held at AC ground
* through ammeters, so the first .ac gives its Norton currents and the
* second its output admittance
vtone source 0 dc 0 ac {sqrt(400e-3*pwr(10, level/10))}
rsource source rf_in 50
xin rf_in rf am_out gate_n gate_p 0 rx_input_couplers
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, held low unless a run sets it
xtrim core_trim vdd 0 trim_level
cblock_p out_p short_p 1u
cblock_n out_n short_n 1u
vshort_p short_p 0 dc 0 ac 0
vshort_n short_n 0 dc 0 ac 0

* the receiver's baseband at its operating point, the switches off
xout out_n_rx out_p_rx cop con 0 rx_output_couplers
rbias_p out_p_rx 0 1meg
rbias_n out_n_rx 0 1meg
xmix cop con 0 0 0 0 i_p i_n q_p q_n 0 mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i core_trim vdd 0 tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q core_trim vdd 0 tia
xbias ibias ib_i ib_q ib_s vcm vdd 0 bias_mirror
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* a held-on switch at the TIA input common mode, as mixer_ron.sp measures it
.param across=1m
vgate on 0 {vlo}
vheld_cm held_cm 0 {vdd/3}
vheld_high held_high 0 {vdd/3 + across/2}
vheld_low held_low 0 {vdd/3 - across/2}
vheld_mix held_high held_mix 0
vheld_path held_path held_low 0
xheld held_mix held_cm on 0 0 0 held_path held_cm held_cm held_cm 0 mixer_quad

.control
op
let switch_ohm = (v(held_high) - v(held_low))/i(vheld_mix)
let switch_cd = @m.xmix.xm1.msky130_fd_pr__nfet_01v8[capbd]
let switch_cs = @m.xmix.xm1.msky130_fd_pr__nfet_01v8[capbs]
echo "switch_ohm = $&switch_ohm"
echo "switch_cd = $&switch_cd"
echo "switch_cs = $&switch_cs"

* output stage of the I TIA's p half; the n half is its mirror image
let m6_id = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[id]
let m6_gm = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[gm]
let m6_gds = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[gds]
let m6_vgs = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let m6_vds = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[vds]
let m6_cgs = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m6_cgd = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m6_cdb = @m.xtia_i.xota.xm6p.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m8_id = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[id]
let m8_gm = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[gm]
let m8_gds = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[gds]
let m8_vgs = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let m8_vds = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[vds]
let m8_cgs = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[cgs]
let m8_cgd = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[cgd]
let m8_cdb = @m.xtia_i.xota.xm8p.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m7_id = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[id]
let m7_gm = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[gm]
let m7_gds = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[gds]
let m7_vgs = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[vgs]
let m7_vds = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[vds]
let m7_cgs = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[cgs]
let m7_cgd = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[cgd]
let m7_cdb = @m.xtia_i.xota.xm7p.msky130_fd_pr__pfet_01v8[capbd]
let m9_id = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[id]
let m9_gm = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[gm]
let m9_gds = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[gds]
let m9_vgs = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[vgs]
let m9_vds = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[vds]
let m9_cgs = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[cgs]
let m9_cgd = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[cgd]
let m9_cdb = @m.xtia_i.xota.xm9p.msky130_fd_pr__pfet_01v8[capbd]
echo "m6_id = $&m6_id"
echo "m6_gm = $&m6_gm"
echo "m6_gds = $&m6_gds"
echo "m6_vgs = $&m6_vgs"
echo "m6_vds = $&m6_vds"
echo "m6_cgs = $&m6_cgs"
echo "m6_cgd = $&m6_cgd"
echo "m6_cdb = $&m6_cdb"
echo "m8_id = $&m8_id"
echo "m8_gm = $&m8_gm"
echo "m8_gds = $&m8_gds"
echo "m8_vgs = $&m8_vgs"
echo "m8_vds = $&m8_vds"
echo "m8_cgs = $&m8_cgs"
echo "m8_cgd = $&m8_cgd"
echo "m8_cdb = $&m8_cdb"
echo "m7_id = $&m7_id"
echo "m7_gm = $&m7_gm"
echo "m7_gds = $&m7_gds"
echo "m7_vgs = $&m7_vgs"
echo "m7_vds = $&m7_vds"
echo "m7_cgs = $&m7_cgs"
echo "m7_cgd = $&m7_cgd"
echo "m7_cdb = $&m7_cdb"
echo "m9_id = $&m9_id"
echo "m9_gm = $&m9_gm"
echo "m9_gds = $&m9_gds"
echo "m9_vgs = $&m9_vgs"
echo "m9_vds = $&m9_vds"
echo "m9_cgs = $&m9_cgs"
echo "m9_cgd = $&m9_cgd"
echo "m9_cdb = $&m9_cdb"
let vcm_v = v(vcm)
let output_cm_v = (v(bb_ip) + v(bb_in))/2
echo "vcm_v = $&vcm_v"
echo "output_cm_v = $&output_cm_v"

* Norton currents at the two tones, then the output admittance with the
* source quiet and each output driven in turn
set wr_vecnames
set wr_singlescale
ac lin 3 961e6 961.4e6
wrdata norton.txt i(vshort_p) i(vshort_n)
alter @vtone[acmag] = 0
alter @vshort_p[acmag] = 1
ac lin 3 961e6 961.4e6
wrdata admittance_p.txt i(vshort_p) i(vshort_n)
alter @vshort_p[acmag] = 0
alter @vshort_n[acmag] = 1
ac lin 3 961e6 961.4e6
wrdata admittance_n.txt i(vshort_p) i(vshort_n)
.endc
.end
