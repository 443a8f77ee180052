* model reference: lnta_rx_hr with the path 0 switches held on, at 960 MHz
.include header.spice
.include cells.spice
.include benches/hr/held_on.spice

vrf source 0 dc 0 ac 1
rsource source rf_in 50

.control
save v(rf_in) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
set wr_singlescale
set wr_vecnames
ac lin 1 960e6 960e6
wrdata receiver_carrier.txt v(rf_in) i(v.xrx.xcpl.vmix_p) i(v.xrx.xcpl.vmix_n)
.endc
.end
