* the bench around lnta_rx_hr held on: supply, bias, LO drivers, enables and loads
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
xtrim trim vdd 0 trim_level

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p
