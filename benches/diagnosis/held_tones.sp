* held_tones: the receiver with the I switches held on, two tones at LO + 1.0 and LO + 1.2 MHz, mixer input currents
.include benches/common/held_on_path.spice

* available power of each tone, dBm
.param level=-30

vtone_low source between dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961e6)
vtone_high between 0 dc 0 sin(0 {sqrt(400e-3*pwr(10, level/10))} 961.2e6)
rsource source rf_in 50

.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op.spice
source benches/common/sense_decision.spice
save v(source) v(rf_in) v(xrx.mix_p) v(xrx.mix_n) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
set wr_vecnames
set wr_singlescale
tran 10p 5.5u 0 10p
wrdata tones.txt v(source) v(rf_in) v(xrx.mix_p) v(xrx.mix_n) i(v.xrx.xcpl.vmix_p) i(v.xrx.xcpl.vmix_n)
.endc
.end
