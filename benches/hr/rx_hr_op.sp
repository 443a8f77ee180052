* rx_hr_op: operating point of lnta_rx_hr held on (lo_0 high), supply current and levels
.include benches/hr/held_on.spice

vrf source 0 dc 0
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
op
let supply_ma = -i(vdd)*1000
let power_mw = -i(vdd)*v(vdd)*1000
let bb_cm_v = (v(bb_ip) + v(bb_in) + v(bb_qp) + v(bb_qn))/4
let vcm_v = v(xrx.vcm)
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"
echo "bb_cm_v = $&bb_cm_v"
echo "vcm_v = $&vcm_v"
.endc
.end
