* clocked_tone: one tone at LO + 1 MHz with the LO running, the load that the mixer puts on the LNTA
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice

* available power of the tone, dBm
.param level=-30
.param period={1/960e6}

vdd vdd 0 {vdd}
iref vdd ibias 20u

vtone source 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961e6)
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
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_path

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* the last 1 us holds whole periods of the tone
.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op.spice
source benches/common/sense_decision.spice
save v(rf_in) v(xrx.mix_p) v(xrx.mix_n) v(xrx.out_p) v(xrx.out_n) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
set wr_vecnames
set wr_singlescale
tran 20p 2.4u 1.4u 20p
wrdata tone.txt v(rf_in) v(xrx.mix_p) v(xrx.mix_n) v(xrx.out_p) v(xrx.out_n) i(v.xrx.xcpl.vmix_p) i(v.xrx.xcpl.vmix_n)
.endc
.end
