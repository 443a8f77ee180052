* rf_ac: input match and transconductance, I switches held on
.include benches/common/held_on.spice

vrf source 0 dc 0 ac 1
rsource source rf_in 50

.control
* the sensor's decision at an operating point with sense_en high; the
* analysis then runs with sense_en low and the decision on trim
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xrx.xsense.out_high) - v(xrx.xsense.out_low))
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim = $&sensed"
alterparam sense=0
alterparam sensed_trim=$&sensed
reset
save v(rf_in) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
ac lin 52 450e6 960e6

* S11 from the pin voltage, with a 1 V source behind 50 ohm
let s11_db = db(2*v(rf_in) - 1)
let s11_max_db = vecmax(s11_db)

* differential current (ip - in)/2 per volt at the pin
let gm = mag((i(v.xrx.xcpl.vmix_p) - i(v.xrx.xcpl.vmix_n))/2/v(rf_in))
let last = length(gm) - 1
let gm_ms = gm[last]*1000
let gm_450_ms = gm[0]*1000
let s11_960_db = s11_db[last]

echo "s11_max_db = $&s11_max_db"
echo "s11_960_db = $&s11_960_db"
echo "gm_ms = $&gm_ms"
echo "gm_450_ms = $&gm_450_ms"

* the sweep for the datasheet's plots
set wr_vecnames
set wr_singlescale
wrdata rf_ac_sweep.txt s11_db gm
.endc
.end
