* model block: LNTA with its couplers into mixer_oct with the path 0 switches held on, TIA inputs as short circuits, one tone swept in level
.include header.spice
.include cells.spice
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice

.param amplitude=0.02
vdd vdd 0 {vdd}

* held on: lo_0 at vlo, the other seven low, each through 25 ohm
vlo_0 lo_0_drive 0 {vlo}
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45 0 25
rlo_90 lo_90 0 25
rlo_135 lo_135 0 25
rlo_180 lo_180 0 25
rlo_225 lo_225 0 25
rlo_270 lo_270 0 25
rlo_315 lo_315 0 25

vrf source 0 dc 0 sin(0 {amplitude} 960e6)
rsource source rf_in 50

xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n 0 rx_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, which the model bench sets from its sensed operating point
xtrim core_trim vdd 0 trim_level
xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 mixer_oct

* the TIA inputs are below 1 ohm at RF and hold the mixer at vcm
vcm cm 0 {vdd/3}
vtia_0p p0_p cm 0
vtia_0n p0_n cm 0
vtia_45p p45_p cm 0
vtia_45n p45_n cm 0
vtia_90p p90_p cm 0
vtia_90n p90_n cm 0
vtia_135p p135_p cm 0
vtia_135n p135_n cm 0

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
