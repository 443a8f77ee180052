* Harmonic-recombination receiver: the LNTA core and couplers of lnta_rx into an
* eight-phase mixer, four path TIAs and a passive recombiner

* The couplers come from lnta_rx.spice, so a deck includes both files.
.subckt lnta_rx_hr rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
* the far ends of Rf, Rbn and Rbp close their loops here, outside the drawn core
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xfeed trim vdd vcore vss core_feed

* path k takes mix_p on its p input during lo_(45k) and on its n input during lo_(45k+180)
xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss mixer_oct

* path TIAs, R_F stepped down with the trim
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd vss tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd vss tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd vss tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd vss tia_hr

* I = sqrt2 v0 + v45 - v135, Q = sqrt2 v90 + v45 + v135
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn vss hr_comb
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd vss bias_mirror_hr
xsense sense_en ib_s weak vdd vss gm_sense
.ends lnta_rx_hr

* The receiver without its gm/T sensor, whose bias output ib_s is a pin. A
* transient that needs only the sensor's decision runs this cell and takes the
* decision from an operating point of the whole receiver.
.subckt lnta_rx_hr_path rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
* the far ends of Rf, Rbn and Rbp close their loops here, outside the drawn core
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xfeed trim vdd vcore vss core_feed

* path k takes mix_p on its p input during lo_(45k) and on its n input during lo_(45k+180)
xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n vss mixer_oct

* path TIAs, R_F stepped down with the trim
xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd vss tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd vss tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd vss tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd vss tia_hr

* I = sqrt2 v0 + v45 - v135, Q = sqrt2 v90 + v45 + v135
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn vss hr_comb
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd vss bias_mirror_hr
.ends lnta_rx_hr_path
