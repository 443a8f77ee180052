* lnta_rx_hr with the path 0 switches held on, as its RF benches drive it
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

* supply and bias reference
vdd vdd 0 {vdd}
iref vdd ibias 20u

* held on: lo_0 high, the other seven low, each through 25 ohm
vlo_0 lo_0_drive 0 {vlo}
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45 0 25
rlo_90 lo_90 0 25
rlo_135 lo_135 0 25
rlo_180 lo_180 0 25
rlo_225 lo_225 0 25
rlo_270 lo_270 0 25
rlo_315 lo_315 0 25

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xsense_en sense_en vdd 0 sense_enable
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd 0 lnta_rx_hr

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p
