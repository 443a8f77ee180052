* clocked_noise_gain: noise gain of the I TIA's OTA with the LO running, at 40 and 80 kHz in the channel and at 1 MHz
.include benches/common/held_on_path.spice

* quiet antenna
rsource rf_in 0 50

* The window is the last 25 us, after 0.5 us of settling from the operating
* point. It holds whole periods of 40 kHz, 80 kHz, 1 MHz and the LO.
.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op.spice
source benches/common/sense_decision.spice
alterparam running=1
reset

* Vin_probe_p carries 40 kHz phase-modulated at 40 kHz with an index of 1
* (sffm), because sin takes one tone. That is 1.30 mV at 40 kHz, 0.92 mV at
* 80 kHz and little above. Vin_probe_n carries the 1 MHz tone of rf_noise,
* and by the mixer's symmetry (I sides swapped, half an LO period later) it
* sees the same noise gain as Vin_probe_p with the opposite sign.
alter @v.xrx.xtia_i.vin_probe_p[sffm] = [ 0 2m 40e3 1 40e3 ]
alter @v.xrx.xtia_i.vin_probe_n[sin] = [ 0 1m 1e6 ]

* The maximum step is a 64th of the 960 MHz LO period, as in rf_noise, so
* every LO slot sees the same grid. The LO of held_on.spice has no
* breakpoints, which had stalled a pulse LO past 15.26 us (2^-16 s), where
* the time axis resolves only 3.4e-21 s and abutting edges stop merging.
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.vcm) v(xrx.i_p) v(xrx.i_n) v(xrx.xtia_i.ota_p) v(xrx.xtia_i.ota_n)
tran 130.2083333p 25.5u 0 16.276041666667p

* eight points an LO period on a uniform grid, which keeps the table small
linearize
let probe_p = v(xrx.i_p) - v(xrx.xtia_i.ota_p)
let probe_n = v(xrx.i_n) - v(xrx.xtia_i.ota_n)
set wr_vecnames
set wr_singlescale
wrdata noise_gain.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xrx.vcm) probe_p probe_n
.endc
.end
