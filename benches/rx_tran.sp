* rx_tran: supply ramp with the LO running, then a start with the TIA nodes preset to vdd
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* KLU measured 7% faster than the default solver on this deck (tt, 300 ns)
.option klu
.option trtol=100

* preset=0: 100 ns supply ramp; preset=1: steady supply, TIA inputs and outputs released from vdd
.param preset=0
.param period={1/960e6}

vdd vdd 0 pwl(0 {preset*vdd} 100n {vdd})
iref vdd ibias 20u

* -50 dBm at LO + 1 MHz from 50 ohm
vrf source 0 dc 0 sin(0 2m 961e6)
rsource source rf_in 50

* four-phase 25% bench LO
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd 0 lnta_rx

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* held only while the operating point is found, so the ramp start sees 0 V here
.ic v(bb_ip)={preset*vdd} v(bb_in)={preset*vdd} v(bb_qp)={preset*vdd} v(bb_qn)={preset*vdd}
.ic v(xrx.i_p)={preset*vdd} v(xrx.i_n)={preset*vdd} v(xrx.q_p)={preset*vdd} v(xrx.q_n)={preset*vdd}

* The maximum step is a 48th of the 960 MHz LO period. The LO has no
* breakpoints, and trtol is raised so that the truncation error never cuts a
* step either, so every step after the start is exactly that long and every LO
* slot sees the same grid, which keeps the phases' numerical errors alike. At
* the default trtol the LO edges cut the steps of a 64th to 0.6 to 0.9 of it,
* unlike from slot to slot at ss_hot and ff_cold. The uniform 48th reads the
* figures within 0.02 dB and 0.001 us of that run at tt (Design notes,
* section CI time).
* Each start ends one baseband period (1 us) after about a quarter microsecond
* of margin past its slowest settling (1.12 us from t = 0 after the ramp and
* 1.04 us after the preset, both at ss_cold). The post refuses a window that
* still moves.
.control
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) vdd#branch
set wr_vecnames
set wr_singlescale

* stages for make rx_tran, which prints the last one while ngspice runs
echo "progress: ramp start, 2.4 us of transient (about half the run)"
tran 20p 2.4u 0 21.701388888889p
wrdata rx_ramp.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd)

alterparam preset=1
reset
echo "progress: preset start, 2.3 us of transient (the second half)"
tran 20p 2.3u 0 21.701388888889p
wrdata rx_preset.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd)
echo "progress: both starts simulated, measuring"
.endc
.end
