* clocked_noise_gain of lnta_rx_hr: every path OTA's noise gain into I with the LO running, in the channel and at 1 MHz, and the conversion gain beside them
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_oct.spice

* no .noise here, so KLU serves the whole run
.option klu

.param period={1/960e6}
.param lo_hz={1/period}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* -70 dBm at LO + 200 kHz, just above the channel, and at rf_noise's LO + 1 MHz,
* in series behind 50 ohm. At -50 dBm the products of the 200 kHz tone with
* the probes (200 kHz less each probe's tone lands on another's) reached
* 60 uV at ss_hot and moved the path gains into I by up to 5%.
vrf tone_1 0 dc 0 sin(0 0.2m {lo_hz + 200e3})
vrf2 source tone_1 dc 0 sin(0 0.2m {lo_hz + 1e6})
rsource source rf_in 50

xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_hr_path

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* The window is the last 25 us, after 0.7 us of settling from the operating
* point, and the table starts 10 ns before it. The window holds whole
* periods of every tone and of the LO.
.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/hr/sense_op.spice
source benches/common/sense_decision.spice
* 1 mV on each path's p probe at 40, 80, 120 and 160 kHz, and rf_noise's
* 2 MHz on path 0's n probe, which by the mixer's symmetry sees the same
* noise gain as its p probe with the opposite sign
alter @v.xrx.xtia_0.vin_probe_p[sin] = [ 0 1m 40e3 ]
alter @v.xrx.xtia_45.vin_probe_p[sin] = [ 0 1m 80e3 ]
alter @v.xrx.xtia_90.vin_probe_p[sin] = [ 0 1m 120e3 ]
alter @v.xrx.xtia_135.vin_probe_p[sin] = [ 0 1m 160e3 ]
alter @v.xrx.xtia_0.vin_probe_n[sin] = [ 0 1m 2e6 ]

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.vcm) v(source)
save v(xrx.p0_p) v(xrx.p0_n) v(xrx.p45_p) v(xrx.p90_p) v(xrx.p135_p)
save v(xrx.xtia_0.ota_p) v(xrx.xtia_0.ota_n) v(xrx.xtia_45.ota_p) v(xrx.xtia_90.ota_p) v(xrx.xtia_135.ota_p)
tran 130.2083333p 25.7u 0.69u 20p

* eight points an LO period on a uniform grid, which keeps the table small
linearize
let probe_0 = v(xrx.p0_p) - v(xrx.xtia_0.ota_p)
let probe_45 = v(xrx.p45_p) - v(xrx.xtia_45.ota_p)
let probe_90 = v(xrx.p90_p) - v(xrx.xtia_90.ota_p)
let probe_135 = v(xrx.p135_p) - v(xrx.xtia_135.ota_p)
let probe_0_n = v(xrx.p0_n) - v(xrx.xtia_0.ota_n)
set wr_vecnames
set wr_singlescale
wrdata noise_gain.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.vcm) v(source) probe_0 probe_45 probe_90 probe_135 probe_0_n
.endc
.end
