* model block: LNTA with its input couplers, outputs into short circuits
.include header.spice
.include cells.spice
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice

vdd vdd 0 {vdd}

vrf source 0 dc 0 ac 1
rsource source rf_in 50

xin rf_in rf am_out gate_n gate_p 0 rx_input_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, which the model bench sets from its sensed operating point
xtrim core_trim vdd 0 trim_level

* The banks self-bias through their output, so each short holds the output
* only at RF, through an ideal DC block.
cblock_p out_p short_p 1u
cblock_n out_n short_n 1u
vshort_p short_p 0 dc 0 ac 0
vshort_n short_n 0 dc 0 ac 0

.control
save v(rf_in) i(vrf) i(vshort_p) i(vshort_n)
set wr_singlescale
set wr_vecnames

* transconductance and input admittance
ac lin 52 450e6 960e6
wrdata lnta_forward.txt v(rf_in) i(vrf) i(vshort_p) i(vshort_n)

* output admittance, differential drive on the shorts
alter vrf acmag=0
alter vshort_p acmag=0.5
alter vshort_n acmag=0.5
alter vshort_n acphase=180
ac lin 52 450e6 960e6
wrdata lnta_reverse.txt v(rf_in) i(vrf) i(vshort_p) i(vshort_n)
.endc
.end
