* rf_noise: noise figure estimate F_rf + F_fold + F_bb at 960 MHz from the held-on receiver, with the running mixer's gains
.include benches/common/held_on_path.spice

* ngspice takes a resistor's own temp as 27 C above the value given, so
* -10.15 holds the source at 290 K at every corner; the post script checks it
vrf source 0 dc 0 ac 1
rsource source rf_in 50 temp=-10.15

* i_d = (ip - in)/2 on a node of its own, outside the signal path
hd_p id_half 0 v.xrx.xcpl.vmix_p 0.5
hd_n id_out id_half v.xrx.xcpl.vmix_n -0.5

* 1 A into i_p and out of i_n, idle until the baseband runs
iinj xrx.i_n xrx.i_p dc 0 ac 0

.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/common/sense_op.spice
source benches/common/sense_decision.spice
set wr_vecnames
set wr_singlescale

* F_rf: i_d at the LO
noise v(id_out) vrf lin 1 960e6 960e6 1
setplot noise1
print all > noise_contributions.txt
destroy all

* F_fold: i_d at 3, 5, 7 and 9 LO
noise v(id_out) vrf lin 1 2.88e9 2.88e9
setplot noise1
print onoise_spectrum inoise_spectrum > noise_lo3.txt
destroy all
noise v(id_out) vrf lin 1 4.8e9 4.8e9
setplot noise1
print onoise_spectrum inoise_spectrum > noise_lo5.txt
destroy all
noise v(id_out) vrf lin 1 6.72e9 6.72e9
setplot noise1
print onoise_spectrum inoise_spectrum > noise_lo7.txt
destroy all
noise v(id_out) vrf lin 1 8.64e9 8.64e9
setplot noise1
print onoise_spectrum inoise_spectrum > noise_lo9.txt
destroy all

* the band for the datasheet's plot
noise v(id_out) vrf lin 52 450e6 960e6
setplot noise1
wrdata rf_noise_band.txt inoise_spectrum onoise_spectrum
destroy all

* F_bb: I output noise of every device, the TIA's transimpedance and the
* OTA's held-on noise gain, with the RF source quiet
alter @vrf[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_transimpedance.txt v_out
destroy all
alter @iinj[acmag]=0
alter @v.xrx.xtia_i.vin_probe_p[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_noise_gain_held.txt v_out
destroy all
alter @v.xrx.xtia_i.vin_probe_p[acmag]=0
alter @iinj[acmag]=1
noise v(bb_ip,bb_in) iinj dec 20 1e3 10e6 1
setplot noise1
wrdata bb_noise_spectra.txt all
destroy all

* the running mixer: 1 mV at the I OTA's input at 1 MHz and -50 dBm at
* LO + 2 MHz, whole periods of both over the last microsecond
* The maximum step is a 48th of the LO period, and trtol = 100 keeps the
* truncation error from cutting any step, as in rx_tran. The LO has no
* breakpoints, so every LO slot sees the same grid. On a 64th at the default
* trtol the LO edges cut up to 30% of the window's steps, unlike from slot to
* slot, and at ss_hot nf_db read 0.031 dB below a uniform 128th, where the
* 48th reads within 0.007 dB of it.
alterparam running=1
reset
alter @vrf[sin] = [ 0 2m 962e6 ]
alter @v.xrx.xtia_i.vin_probe_p[sin] = [ 0 1m 1e6 ]
save v(bb_ip) v(bb_in) v(source)
option trtol=100
tran 20p 1.5u 0.45u 21.701388888889p
wrdata bb_running.txt v(bb_ip) v(bb_in) v(source)
.endc
.end
