* rf_balance: output imbalance of lnta_rx_hr at 960 MHz, path 0 switches held on, one mismatch sample
.include benches/hr/held_on.spice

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
save v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
ac lin 1 960e6 960e6
let i_p = i(v.xrx.xcpl.vmix_p)
let i_n = i(v.xrx.xcpl.vmix_n)
set wr_vecnames
set wr_singlescale
wrdata balance.txt i_p i_n
.endc
.end
