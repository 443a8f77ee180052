* lnta_rx_hr held on as in held_on.spice, without the gm/T sensor, for decks
* that take its decision from the second circuit of sense_op.spice
.include benches/hr/held_on_bench.spice
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_hr_path
