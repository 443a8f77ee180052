* rf_noise of lnta_rx_hr: noise figure estimate F_rf + F_fold + F_bb at 960 MHz from the path 0 switches held on, with the running eight-phase receiver's gains
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_oct.spice

.param period={1/960e6}
.param lo_hz={1/period}

* held on (lo_0 at vlo, the other seven phases at 0 V) until running=1
.param running=0

vdd vdd 0 {vdd}
iref vdd ibias 20u

* Tones in series behind 50 ohm, silent until the transient. The wanted tone
* (LO + 1 MHz, -50 dBm) gives the conversion gain, and the 3 LO - 3 MHz and
* 5 LO + 4 MHz tones (-40 dBm) land in the wanted sideband at 3 and 4 MHz.
* LO - 3 MHz and LO - 4 MHz (-50 dBm) land there in the image sideband and
* give the running receiver's own transfer. 2 MHz is left to the OTA probe.
vrf tone_1 0 dc 0 ac 1 sin(0 2m {lo_hz + 1e6})
vrf3 tone_3 tone_1 dc 0 sin(0 6.325m {3*lo_hz - 3e6})
vrf5 tone_5 tone_3 dc 0 sin(0 6.325m {5*lo_hz + 4e6})
vcal3 tone_c3 tone_5 dc 0 sin(0 2m {lo_hz - 3e6})
vcal4 source tone_c3 dc 0 sin(0 2m {lo_hz - 4e6})

* ngspice takes a resistor's own temp as 27 C above the value given, so
* -10.15 holds the source at 290 K at every corner; the post script checks it
rsource source rf_in 50 temp=-10.15

xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct running={running}
xenables seg_en_0 seg_en_1 vdd 0 gain_enables
xtrim trim vdd 0 trim_level
xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_hr_path

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* i_d = (ip - in)/2 on a node of its own, outside the signal path
hd_p id_half 0 v.xrx.xcpl.vmix_p 0.5
hd_n id_out id_half v.xrx.xcpl.vmix_n -0.5

* 1 A into path 0's p input and out of its n input, idle until the baseband runs
iinj xrx.p0_n xrx.p0_p dc 0 ac 0

.control
* the sensor's decision from a second circuit, then the analysis without
* the sensor's devices
set sense_circuit = benches/hr/sense_op.spice
source benches/common/sense_decision.spice
set wr_vecnames
set wr_singlescale

* KLU refuses .noise, so the held-on analyses take the default solver and
* only the transient takes KLU
option sparse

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

* F_bb: I output noise of every device, path 0's transimpedance into I and
* each path OTA's held-on noise gain into I, with the RF source quiet. The
* recombiner's weights cancel path 90's held-on gain into I, so its OTA is
* also read at Q.
alter @vrf[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_transimpedance.txt v_out
destroy all
alter @iinj[acmag]=0
alter @v.xrx.xtia_0.vin_probe_p[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_noise_gain_held_0.txt v_out
destroy all
alter @v.xrx.xtia_0.vin_probe_p[acmag]=0
alter @v.xrx.xtia_45.vin_probe_p[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_noise_gain_held_45.txt v_out
destroy all
alter @v.xrx.xtia_45.vin_probe_p[acmag]=0
alter @v.xrx.xtia_90.vin_probe_p[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_noise_gain_held_90.txt v_out
let v_out = v(bb_qp) - v(bb_qn)
wrdata bb_noise_gain_held_90_q.txt v_out
destroy all
alter @v.xrx.xtia_90.vin_probe_p[acmag]=0
alter @v.xrx.xtia_135.vin_probe_p[acmag]=1
ac dec 20 1e3 10e6
let v_out = v(bb_ip) - v(bb_in)
wrdata bb_noise_gain_held_135.txt v_out
destroy all
alter @v.xrx.xtia_135.vin_probe_p[acmag]=0
alter @iinj[acmag]=1
noise v(bb_ip,bb_in) iinj dec 20 1e3 10e6 1
setplot noise1
wrdata bb_noise_spectra.txt all
destroy all
noise v(bb_qp,bb_qn) iinj dec 20 1e3 10e6 1
setplot noise1
wrdata bb_noise_spectra_q.txt all
destroy all

* The running receiver with 1 mV at 2 MHz on path 0's OTA input and the
* five tones. Its I and Q give every path's noise gain into I, by the
* eight-phase symmetry. The window is the last 1 us, after 0.5 us of
* settling from the held-on operating point, and the table starts 10 ns
* before it. A window ending at 1.7 us read every noise gain within
* 0.02% at tt. The maximum step is a 48th of the LO period (six steps a
* slot), and trtol = 100 keeps the truncation error from cutting any step,
* so every LO slot sees the same grid. Against a 96th at tt and ss_hot,
* nf_db moves by 0.003 dB and hr3_db and hr5_db, which enter F_fold at
* about 1e-6, by at most 0.2 dB.
alterparam running=1
reset
option klu trtol=100
alter @v.xrx.xtia_0.vin_probe_p[sin] = [ 0 1m 2e6 ]
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(source) v(xrx.vcm) v(xrx.p0_p) v(xrx.xtia_0.ota_p) v.xrx.xcpl.vmix_p#branch v.xrx.xcpl.vmix_n#branch
tran 20p 1.5u 0.49u 21.701388888889p
wrdata bb_running.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(source) v(xrx.vcm) v(xrx.p0_p) v(xrx.xtia_0.ota_p) i(v.xrx.xcpl.vmix_p) i(v.xrx.xcpl.vmix_n)
.endc
.end
