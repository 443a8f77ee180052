* core_ac: transconductance of the extracted core at 960 MHz, I switches held on
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* the mixer, the TIA OTA and the bias mirror stay as their schematics here
.include build/xschem/mixer_quad.spice
.include build/xschem/tia_ota.spice
.include build/xschem/bias_mirror.spice

* lnta_rx with the core's vcore brought out. The core is judged alone, so
* vcore comes from an ideal source at the supply, which is core_feed's
* bypassed state and the one that draws the most current; core_feed itself
* belongs to the receiver.
.subckt core_rx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd vss vcore
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss mixer_quad
xtia_i i_p i_n bb_ip bb_in vcm ib_i vss vdd vss tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q vss vdd vss tia
xbias ibias ib_i ib_q ib_s vcm vdd vss bias_mirror
.ends core_rx

vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
iref vdd ibias 20u

* LO drivers held: lo_0 high, the other phases low
.param running=0
.param period={1/960e6}
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad running={running}

xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 ibias vdd 0 vcore core_rx

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

vrf source 0 dc 0 ac 1
rsource source rf_in 50

.control
save v(rf_in) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
ac lin 1 960e6 960e6

* differential current (ip - in)/2 per volt at the pin
let gm_ms = mag((i(v.xrx.xcpl.vmix_p) - i(v.xrx.xcpl.vmix_n))/2/v(rf_in))*1000
echo "gm_ms = $&gm_ms"
.endc
.end
