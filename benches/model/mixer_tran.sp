* model block: LNTA with its couplers into the held-on mixer, TIA inputs as short circuits, one tone swept in level
.include header.spice
.include cells.spice
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice

.param amplitude=0.02
vdd vdd 0 {vdd}
vlo_0 lo_0_drive 0 {vlo}
vlo_90 lo_90_drive 0 0
vlo_180 lo_180_drive 0 0
vlo_270 lo_270_drive 0 0
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

vrf source 0 dc 0 sin(0 {amplitude} 960e6)
rsource source rf_in 50

xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, which the model bench sets from its sensed operating point
xtrim core_trim vdd 0 trim_level
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n 0 mixer_quad

* the TIA inputs are below 1 ohm at RF and hold the mixer at vcm
vcm cm 0 {vdd/3}
vtia_ip i_p cm 0
vtia_in i_n cm 0
vtia_qp q_p cm 0
vtia_qn q_n cm 0

.control
save v(rf_in) i(v.xcpl.vmix_p) i(v.xcpl.vmix_n)
set wr_singlescale
set wr_vecnames

* the same source levels and steps as lnta_tran
foreach level 0.02 0.06 0.1 0.14 0.18 0.22
  alterparam amplitude=$level
  reset
  tran 10p 45n 0 10p
  wrdata mixer_tone_$level v(rf_in) i(v.xcpl.vmix_p) i(v.xcpl.vmix_n)
end
.endc
.end
