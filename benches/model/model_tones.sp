* model: two in-band tones at LO + 1.0 and LO + 1.2 MHz, as their baseband equivalent
.include model_parameters.spice
.include model_level.spice

* I and Q parts of the pin voltage; a tone above the LO leads in Q by 90 degrees
vpin_i1 pin_i pin_i2 sin(0 {pin_amplitude} 1.0e6 0 0 90)
vpin_i2 pin_i2 0 sin(0 {pin_amplitude} 1.2e6 0 0 90)
vpin_q1 pin_q pin_q2 sin(0 {pin_amplitude} 1.0e6 0 0 180)
vpin_q2 pin_q2 0 sin(0 {pin_amplitude} 1.2e6 0 0 180)

* full gain
ven seg_en 0 {supply}

* each channel gets 0.45 of the LNTA's current at the carrier
nlnta_i pin_i out_ip out_in seg_en seg_en lnta_carrier
nmix_i out_ip out_in tia_ip tia_in mixer_channel
ntia_i tia_ip tia_in bb_ip bb_in tia_fit

nlnta_q pin_q out_qp out_qn seg_en seg_en lnta_carrier
nmix_q out_qp out_qn tia_qp tia_qn mixer_channel
ntia_q tia_qp tia_qn bb_qp bb_qn tia_fit

.control
save v(pin_i) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 2n
wrdata model_tones.txt v(pin_i) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
