* model: the assembled receiver with the I switches held on, at 960 MHz
.include header.spice
.include model_parameters.spice
.include spice/lnta_rx.spice

vrf source 0 dc 0 ac 1
rsource source rf_in 50

* segment enables from the gain code, full gain unless given
.param gain_code=0
ven_0 seg_en_0 0 {gain_code == 2 ? 0 : vdd}
ven_1 seg_en_1 0 {gain_code == 1 || gain_code == 2 ? 0 : vdd}

nlnta rf_in out_p out_n seg_en_0 seg_en_1 lnta_fit
xout out_n out_p cop con 0 rx_output_couplers
vmix_p cop mix_p 0
vmix_n con mix_n 0
nmix mix_p mix_n tia_p tia_n mixer_held
ntia tia_p tia_n bb_p bb_n tia_fit

.control
save v(rf_in) i(vmix_p) i(vmix_n)
set wr_singlescale
set wr_vecnames
ac lin 1 960e6 960e6
wrdata model_carrier.txt v(rf_in) i(vmix_p) i(vmix_n)
.endc
.end
