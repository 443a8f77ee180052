* rf_blocker: lnta_rx_hr held on, wanted 900 MHz tone at -40 dBm, alone and under a -20 dBm blocker at 800 MHz
.include benches/hr/held_on_path.spice

* source amplitudes are 2*sqrt(2*50*P) for available power P
.param blocker=0
vwanted source_mid 0 dc 0 sin(0 6.325m 900e6)
vblocker source source_mid dc 0 sin(0 {blocker} 800e6)
rsource source rf_in 50

.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/hr/sense_op.spice
source benches/common/sense_decision.spice
save v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
set wr_vecnames
set wr_singlescale

* the couplers settle over 30 ns, then the last whole 10 ns period is measured
* A 10 ps step reads the drop within 0.004 dB of a 5 ps step (tt, ss_cold, ss_hot).
tran 10p 40n 0 10p
let i_p = i(v.xrx.xcpl.vmix_p)
let i_n = i(v.xrx.xcpl.vmix_n)
wrdata blocker_alone.txt i_p i_n

alterparam blocker=63.25m
reset
tran 10p 40n 0 10p
let i_p = i(v.xrx.xcpl.vmix_p)
let i_n = i(v.xrx.xcpl.vmix_n)
wrdata blocker_blocked.txt i_p i_n
.endc
.end
