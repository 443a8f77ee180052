* model of lnta_rx_hr: two in-band tones at LO + 1.0 and LO + 1.2 MHz, as their baseband equivalent
.include model_parameters.spice
.include model_level.spice

* Path k commutates 45k degrees behind path 0, so a tone above the LO reaches
* it leading path 0's by 45k degrees. Each path gets the pin voltage in its
* own phase, and the LNTA's cubic acts on that projection.
vpin_0a pin_0 pin_0b sin(0 {pin_amplitude} 1.0e6 0 0 90)
vpin_0b pin_0b 0 sin(0 {pin_amplitude} 1.2e6 0 0 90)
vpin_45a pin_45 pin_45b sin(0 {pin_amplitude} 1.0e6 0 0 135)
vpin_45b pin_45b 0 sin(0 {pin_amplitude} 1.2e6 0 0 135)
vpin_90a pin_90 pin_90b sin(0 {pin_amplitude} 1.0e6 0 0 180)
vpin_90b pin_90b 0 sin(0 {pin_amplitude} 1.2e6 0 0 180)
vpin_135a pin_135 pin_135b sin(0 {pin_amplitude} 1.0e6 0 0 225)
vpin_135b pin_135b 0 sin(0 {pin_amplitude} 1.2e6 0 0 225)

* full gain
ven seg_en 0 {supply}

* each path gets (2/pi) sin(pi/8) of the LNTA's current at the carrier
nlnta_0 pin_0 out_0p out_0n seg_en seg_en lnta_carrier
nmix_0 out_0p out_0n tia_0p tia_0n mixer_path
ntia_0 tia_0p tia_0n v0_p v0_n tia_0

nlnta_45 pin_45 out_45p out_45n seg_en seg_en lnta_carrier
nmix_45 out_45p out_45n tia_45p tia_45n mixer_path
ntia_45 tia_45p tia_45n v45_p v45_n tia_45

nlnta_90 pin_90 out_90p out_90n seg_en seg_en lnta_carrier
nmix_90 out_90p out_90n tia_90p tia_90n mixer_path
ntia_90 tia_90p tia_90n v90_p v90_n tia_90

nlnta_135 pin_135 out_135p out_135n seg_en seg_en lnta_carrier
nmix_135 out_135p out_135n tia_135p tia_135n mixer_path
ntia_135 tia_135p tia_135n v135_p v135_n tia_135

ncomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn comb_fit

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

.control
save v(pin_0) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 2n
wrdata model_tones.txt v(pin_0) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
.endc
.end
