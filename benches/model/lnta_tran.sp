* model block: LNTA with its input couplers, outputs into short circuits, one tone swept in level
.include header.spice
.include cells.spice
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice

.param amplitude=0.02
vdd vdd 0 {vdd}

vrf source 0 dc 0 sin(0 {amplitude} 960e6)
rsource source rf_in 50

xin rf_in rf am_out gate_n gate_p 0 rx_input_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, which the model bench sets from its sensed operating point
xtrim core_trim vdd 0 trim_level

cblock_p out_p short_p 1u
cblock_n out_n short_n 1u
vshort_p short_p 0 0
vshort_n short_n 0 0

.control
save v(rf_in) i(vshort_p) i(vshort_n)
set wr_singlescale
set wr_vecnames

* source peak amplitudes, from small signal to past the in-band limit
* Steps of 10 ps (104 a carrier period) give the same cubic as 5 ps within
* 2e-4 and the model's IIP3 within 0.001 dB at tt and ss_hot, in 56% of the
* time (Design notes, section CI time).
foreach level 0.02 0.06 0.1 0.14 0.18 0.22
  alterparam amplitude=$level
  reset
  tran 10p 45n 0 10p
  wrdata lnta_tone_$level v(rf_in) i(vshort_p) i(vshort_n)
end
.endc
.end
