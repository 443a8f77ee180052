* supply_leads: the held-on receiver fed through bond wire and package leads on vdd and vss
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice
.include spice/tia.spice

* lead: 1 nH and 0.1 ohm in each of vdd and vss at lead=1, ideal supplies at lead=0
.param lead=1

* The lead's resistance is a current-controlled source, so that lead=0 is an
* exact short: ngspice raises a zero-ohm resistor to 1e-12 ohm, which shifts
* the solution by about 0.1%.
.subckt supply_lead board chip
vmeter board sense 0
hloss sense loss vmeter {lead*0.1}
lwire loss chip {lead*1n}
.ends supply_lead

* supplies, leads and the bias reference on the board
vdd vdd_board 0 {vdd}
xlead_vdd vdd_board vdd supply_lead
xlead_vss 0 vss supply_lead
iref vdd_board ibias 20u

* RF source and LO drivers on the bench ground, lo_0 high
vrf source 0 dc 0 ac 1
rsource source rf_in 50

vlo_0 lo_0_drive 0 {vlo}
vlo_90 lo_90_drive 0 0
vlo_180 lo_180_drive 0 0
vlo_270 lo_270_drive 0 0
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

* The blocks are joined here as lnta_rx joins them, with the Am loop's probe
* between rf_fb and rf. The post script checks them against lnta_rx.
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
xenables seg_en_0 seg_en_1 vdd vss gain_enables
xsense_en sense_en vdd vss sense_enable
xcore rf rf_fb am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xfeed trim vdd vcore vss core_feed
* core_feed's trim from the operating point's decision
xtrim trim vdd vss trim_level
vam_probe rf_fb rf 0
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i trim vdd vss tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q trim vdd vss tia
xbias ibias ib_i ib_q ib_s vcm vdd vss bias_mirror
xsense sense_en ib_s weak vdd vss gm_sense

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* Current injection at rf, idle until the loop run sets its AC magnitude. It
* returns to the bench ground, as in loops. Returned to vss instead, it moves
* the margin with leads by under 1 degree at ss_hot.
iinj_rf 0 rf dc 0 ac 0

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

* match and transconductance over the band, as rf_ac
ac lin 52 450e6 960e6
let v_pin = v(rf_in)
let i_p = i(v.xcpl.vmix_p)
let i_n = i(v.xcpl.vmix_n)
wrdata band.txt v_pin i_p i_n

* output currents at 960 MHz, as rf_balance
ac lin 1 960e6 960e6
let i_p = i(v.xcpl.vmix_p)
let i_n = i(v.xcpl.vmix_n)
wrdata balance.txt i_p i_n

* Am loop by double injection, as loops, with the source idle
alter @vrf[acmag]=0
alter @vam_probe[acmag]=1
ac dec 20 100 20e9
let tv = -v(rf_fb)/v(rf)
wrdata am_tv.txt tv
alter @vam_probe[acmag]=0
alter @iinj_rf[acmag]=1
ac dec 20 100 20e9
let ti = -i(vam_probe)/(1 + i(vam_probe))
wrdata am_ti.txt ti
.endc
.end
