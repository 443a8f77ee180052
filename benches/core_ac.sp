* core_ac: transconductance of the extracted core at 960 MHz, I switches held on
.include benches/common/held_on.spice

* the mixer, the TIA OTA, the bias mirror and the sensor stay as their schematics here
.include build/xschem/mixer_quad.spice
.include build/xschem/tia_ota.spice
.include build/xschem/bias_mirror.spice
.include build/xschem/gm_sense.spice

* the sensor held off, as in reception
.param sense=0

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
