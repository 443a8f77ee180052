* rf_noise: noise figure at 960 MHz, I switches held on
.include benches/common/held_on.spice

* ngspice takes a resistor's own temp as 27 C above the value given, so
* -10.15 holds the source at 290 K at every corner; the post script checks it
vrf source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15

* i_d = (ip - in)/2 on a node of its own, outside the signal path
hd_p id_half 0 v.xrx.xcpl.vmix_p 0.5
hd_n id_out id_half v.xrx.xcpl.vmix_n -0.5

.control
noise v(id_out) vrf lin 1 960e6 960e6 1
setplot noise1
print all > noise_contributions.txt

* the band for the datasheet's plot, from a fresh noise1
destroy all
noise v(id_out) vrf lin 52 450e6 960e6
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata rf_noise_band.txt inoise_spectrum onoise_spectrum
.endc
.end
