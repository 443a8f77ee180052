* lnta_tones: the LNTA with its input couplers, outputs held at RF, two tones at LO + 1.0 and LO + 1.2 MHz
.include spice/lnta_rx.spice
.include benches/common/gain_enables.spice

* available power of each tone, dBm
.param level=-30
vdd vdd 0 {vdd}

vtone_low source between dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961e6)
vtone_high between 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961.2e6)
rsource source rf_in 50

xin rf_in rf am_out gate_n gate_p 0 rx_input_couplers
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd 0 vcore lnta_core
xfeed core_trim vdd vcore 0 core_feed
* core_feed's trim from sensed_trim, held low unless a run sets it
xtrim core_trim vdd 0 trim_level

* as the model testbench holds them: the banks self-bias through their outputs
cblock_p out_p short_p 1u
cblock_n out_n short_n 1u
vshort_p short_p 0 0
vshort_n short_n 0 0

* 5 us of whole periods of the 200 kHz spacing after 0.5 us
.control
save v(source) v(rf_in) i(vshort_p) i(vshort_n)
set wr_vecnames
set wr_singlescale
tran 10p 5.5u 0 10p
wrdata tones.txt v(source) v(rf_in) i(vshort_p) i(vshort_n)
.endc
.end
