* rx_tran: supply ramp with the LO running, then a start with the TIA nodes preset to vdd
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

* preset=0: 100 ns supply ramp; preset=1: steady supply, TIA inputs and outputs released from vdd
.param preset=0
.param period={1/960e6}

vdd vdd 0 pwl(0 {preset*vdd} 100n {vdd})
iref vdd ibias 20u

* -50 dBm at LO + 1 MHz from 50 ohm
vrf source 0 dc 0 sin(0 2m 961e6)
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

* held only while the operating point is found, so the ramp start sees 0 V here
.ic v(bb_ip)={preset*vdd} v(bb_in)={preset*vdd} v(bb_qp)={preset*vdd} v(bb_qn)={preset*vdd}
.ic v(xrx.i_p)={preset*vdd} v(xrx.i_n)={preset*vdd} v(xrx.q_p)={preset*vdd} v(xrx.q_n)={preset*vdd}

.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) vdd#branch
set wr_vecnames
set wr_singlescale

tran 20p 3.2u 0 20p
wrdata rx_ramp.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd)

alterparam preset=1
reset
tran 20p 2.3u 0 20p
wrdata rx_preset.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd)
.endc
.end
