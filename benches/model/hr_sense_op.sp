* model bench of lnta_rx_hr: the sensor's decision at an operating point with sense_en high
.include header.spice
.include cells.spice
.include benches/hr/held_on.spice

.control
op
let sensed = v(weak) gt 0.5*v(vdd)
echo "sensed_trim = $&sensed"
.endc
.end
