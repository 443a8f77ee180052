* twotone of lnta_rx_hr: two equal tones at LO + 1.0 and LO + 1.2 MHz with the eight-phase LO running
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_oct.spice

.option klu

* level: available power of each tone from 50 ohm, in dBm (make twotone_hr sweeps it)
.param level=-30
.param period={1/960e6}
.param lo_hz={1/period}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* open-circuit peak sqrt(8 x 50 ohm x P)
vtone_low source between dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} {lo_hz + 1e6})
vtone_high between 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} {lo_hz + 1.2e6})
rsource source rf_in 50

xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_hr_path

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* The run starts from the operating point and the table at 0.8 us. The last
* 5 us is measured, and the same window 0.45 us earlier shows that the tones
* have settled. The maximum step is a 48th of the LO period, near lnta_rx's
* 20 ps, and trtol = 14 keeps the step there.
.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/hr/sense_op.spice
source benches/common/sense_decision.spice
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(source) v(rf_in) v(xrx.vcm)
set wr_vecnames
set wr_singlescale

option trtol=14
tran 20p 6.3u 0.8u 21.70138888888889p
wrdata twotone.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(source) v(rf_in) v(xrx.vcm)
.endc
.end
