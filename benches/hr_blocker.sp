* hr_blocker: wanted tone at LO - 1 MHz with the LO running, with and without a -30 dBm blocker at 3 LO + 1 MHz
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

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

* four-phase 25% LO, 50 ps edges, 25 ohm drivers
vlo_0 lo_0_drive 0 pulse(0 {vlo} 0 50p 50p {period/4-50p} {period})
vlo_90 lo_90_drive 0 pulse(0 {vlo} {period/4} 50p 50p {period/4-50p} {period})
vlo_180 lo_180_drive 0 pulse(0 {vlo} {period/2} 50p 50p {period/4-50p} {period})
vlo_270 lo_270_drive 0 pulse(0 {vlo} {3*period/4} 50p 50p {period/4-50p} {period})
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd 0 lnta_rx

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* settled from the operating point within 0.6 us, as clocked_blocker
.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)
set wr_vecnames
set wr_singlescale

tran 20p 1.6u 0 20p
wrdata blocked.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)

alterparam blocker=0
reset
tran 20p 1.6u 0 20p
wrdata alone.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm)
.endc
.end
