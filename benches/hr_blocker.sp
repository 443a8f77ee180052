* hr_blocker: wanted tone at LO - 1 MHz with the LO running, with and without a -30 dBm blocker at 3 LO + 1 MHz
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* blocker=0 for the run without the blocker
.param blocker=1
.param period={1/960e6}
.param lo_hz={1/period}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* -50 dBm at LO - 1 MHz and -30 dBm at 3 LO + 1 MHz, both available from 50 ohm.
* The 3rd LO harmonic turns the other way, so the blocker lands at -1 MHz too,
* on the wanted tone's channel.
vrf source blocker_drive dc 0 sin(0 2m {lo_hz - 1e6})
vblocker blocker_drive 0 dc 0 sin(0 {blocker*20m} {3*lo_hz + 1e6})
rsource source rf_in 50

* four-phase 25% bench LO
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_path

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* settled from the operating point within 0.6 us, as clocked_blocker
* The maximum step is a 64th of the 960 MHz LO period. The LO has no
* breakpoints, so every step after the start is exactly that long and every
* LO slot sees the same grid, which keeps the phases' numerical errors alike.
.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op.spice
source benches/common/sense_decision.spice
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)
set wr_vecnames
set wr_singlescale

tran 20p 1.6u 0 16.276041666667p
wrdata blocked.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)

alterparam blocker=0
reset
tran 20p 1.6u 0 16.276041666667p
wrdata alone.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)
.endc
.end
