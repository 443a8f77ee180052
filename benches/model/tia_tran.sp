* model block: one TIA with its bias, two baseband tones of current swept in level
.include header.spice
.include cells.spice
.include spice/tia.spice

.param amplitude=50u
vdd vdd 0 {vdd}
* the TIAs' trim, held low; --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {trim*vdd}
iref vdd ibias 20u
xbias ibias ib vdd ib_s vcm vdd 0 bias_mirror

* the two tones of the in-band test after the mixer, 1.0 and 1.2 MHz
iin_p1 0 inp sin(0 {amplitude} 1.0e6)
iin_p2 0 inp sin(0 {amplitude} 1.2e6)
iin_n1 0 inn sin(0 {-amplitude} 1.0e6)
iin_n2 0 inn sin(0 {-amplitude} 1.2e6)
xtia inp inn outp outn vcm ib trim vdd 0 tia

* With the LO running, the mix nodes' switched capacitance puts about 0.5 kohm
* across the TIA inputs (from the running noise gain of 3.93 at 1 MHz, tt),
* which cuts the loop gain and raises the distortion. The tones see it as
* their source resistance.
xsource inp inn 0 sky130_fd_pr__res_high_po w=5.73 l=7.8
cload_p outp 0 2p
cload_n outn 0 2p

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* per-tone peak current of each input; the testbench puts in the levels that
* the model's judged two-tone level gives a channel
foreach level 50u 100u 150u 200u
  alterparam amplitude=$level
  reset
  tran 2n 7u 0 2n
  wrdata tia_tones_$level v(outp) v(outn)
end
.endc
.end
