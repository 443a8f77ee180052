* clocked_tone: one tone at LO + 1 MHz with the LO running, the load that the mixer puts on the LNTA
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* available power of the tone, dBm
.param level=-30
.param period={1/960e6}

vdd vdd 0 {vdd}
iref vdd ibias 20u

vtone source 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961e6)
rsource source rf_in 50

* four-phase 25% bench LO
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd 0 lnta_rx

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* the last 1 us holds whole periods of the tone
.control
save v(rf_in) v(xrx.mix_p) v(xrx.mix_n) v(xrx.out_p) v(xrx.out_n) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
set wr_vecnames
set wr_singlescale
tran 20p 2.4u 1.4u 20p
wrdata tone.txt v(rf_in) v(xrx.mix_p) v(xrx.mix_n) v(xrx.out_p) v(xrx.out_n) i(v.xrx.xcpl.vmix_p) i(v.xrx.xcpl.vmix_n)
.endc
.end
