* bb_noise: I TIA output noise at 100 kHz, I switches held on, and the RF path it is referred through
.include benches/common/held_on.spice

* Held on, the TIA inputs see only their shunt capacitors at 100 kHz. With the
* LO running they also see the LNTA outputs through the switches, which raises
* the OTA's noise gain, so this estimate of the baseband noise reads low.

vrf source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15

hd_p id_half 0 v.xrx.xcpl.vmix_p 0.5
hd_n id_out id_half v.xrx.xcpl.vmix_n -0.5

* 1 A pushed into i_p and drawn from i_n, idle until the baseband runs
iinj xrx.i_n xrx.i_p dc 0 ac 0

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
set wr_vecnames
set wr_singlescale

* RF path at 960 MHz
ac lin 1 960e6 960e6
let i_p = i(v.xrx.xcpl.vmix_p)
let i_n = i(v.xrx.xcpl.vmix_n)
let v_pin = v(rf_in)
wrdata bb_rf_ac.txt v_pin i_p i_n
noise v(id_out) vrf lin 1 960e6 960e6 1
setplot noise1
print all > bb_rf_noise.txt
destroy all

* TIA transimpedance and output noise at 100 kHz, with the RF source quiet
alter @vrf[acmag]=0
alter @iinj[acmag]=1
ac lin 1 100e3 100e3
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_tia_ac.txt v_out
noise v(bb_ip,bb_in) iinj lin 1 100e3 100e3 1
setplot noise1
print all > bb_tia_noise.txt
.endc
.end
