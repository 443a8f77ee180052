* receiver with the I switches held on, as the RF benches drive it
.include benches/common/held_on_bench.spice
xsense_en sense_en vdd 0 sense_enable
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd 0 lnta_rx
