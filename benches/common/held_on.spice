* receiver with the I switches held on, as the RF benches drive it
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* LO drivers held (lo_0 high, the other phases low) unless running=1, which
* gives the four-phase 25% LO of rx_tran
.param running=0
.param period={1/960e6}
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad running={running}

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xsense_en sense_en vdd 0 sense_enable
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd 0 lnta_rx

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p
