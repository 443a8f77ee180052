* the bench around the held-on receiver: supply, bias, LO drivers, enables and loads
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
xtrim trim vdd 0 trim_level

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p
