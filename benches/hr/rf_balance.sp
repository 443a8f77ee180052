* rf_balance: output imbalance of lnta_rx_hr at 960 MHz, path 0 switches held on, one mismatch sample
.include benches/hr/held_on.spice

vrf source 0 dc 0 ac 1
rsource source rf_in 50

.control
save v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
ac lin 1 960e6 960e6
let i_p = i(v.xrx.xcpl.vmix_p)
let i_n = i(v.xrx.xcpl.vmix_n)
set wr_vecnames
set wr_singlescale
wrdata balance.txt i_p i_n
.endc
.end
