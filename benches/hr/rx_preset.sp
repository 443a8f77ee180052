* rx_preset of lnta_rx_hr: steady supply, TIA nodes released from vdd, eight-phase LO running
.include spice/lnta_rx.spice
.include spice/lnta_rx_hr.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_oct.spice

* KLU measured 17% faster than the default solver on this deck (tt, 200 ns)
.option klu

.param period={1/960e6}
.param lo_hz={1/period}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* -50 dBm at LO + 1 MHz from 50 ohm
vrf source 0 dc 0 sin(0 2m {lo_hz + 1e6})
rsource source rf_in 50

xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct
xenables seg_en_0 seg_en_1 vdd 0 gain_enables

* The chip's start as gain_control runs it: reset released 50 ns after the
* ramp, sense_en high for 12 cycles of the 26 MHz control clock, and weak
* taken into the trim register at the window's last edge. The register
* drives the receiver's trim pin. Its two synchroniser flops are in the logic
* that gain_step co-simulates. sense=1 raises sense_en for the operating
* point that the deck's own decision comes from.
.param t_release=150n
.param t_sample={t_release + 12/26e6}
vsense_window sense_window 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd} {t_sample} {vdd} {t_sample + 200p} 0)
vsense_op sense_drive sense_window dc {sense*vdd}
rsense_en sense_drive sense_en 500

* The window's corners and the register's events are breakpoints, and each
* restarts the time grid at another phase of the LO. The last corner of
* vsample, at 700 ns (a whole number of maximum steps from t = 0, after every
* event of the window), puts the grid back where the supply ramp's end leaves
* it, which is the grid that the step was checked on. Without it the mixer
* currents of lnta_rx_hr's rx_tran moved by up to 0.3% at tt.
.param t_align=700n
vsample sample 0 pwl(0 0 {t_sample} 0 {t_sample + 200p} {vdd} {t_align} {vdd})
alogic [weak sample] [weak_d sample_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aregister weak_d sample_d null null trim_d null trim_register
.model trim_register d_dff ic=0
adrive [trim_d] [trim_drive] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
rtrim trim_drive trim 500

xrx rf_in lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd 0 lnta_rx_hr

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* held at vdd only while the operating point is found
.ic v(xrx.p0_p)={vdd} v(xrx.p0_n)={vdd} v(xrx.p45_p)={vdd} v(xrx.p45_n)={vdd}
.ic v(xrx.p90_p)={vdd} v(xrx.p90_n)={vdd} v(xrx.p135_p)={vdd} v(xrx.p135_n)={vdd}
.ic v(xrx.v0_p)={vdd} v(xrx.v0_n)={vdd} v(xrx.v45_p)={vdd} v(xrx.v45_n)={vdd}
.ic v(xrx.v90_p)={vdd} v(xrx.v90_n)={vdd} v(xrx.v135_p)={vdd} v(xrx.v135_n)={vdd}
.ic v(bb_ip)={vdd} v(bb_in)={vdd} v(bb_qp)={vdd} v(bb_qn)={vdd}

* The maximum step is a 48th of the 960 MHz LO period. The LO has no
* breakpoints, and trtol = 100 keeps the truncation error from shortening any
* step (at the default it cut about half of a 64th's steps at the LO edges),
* so every LO slot sees the same grid, which keeps the phases' numerical
* errors alike.
* The run ends at 0.9 us. The slowest start (ss_hot) settles by 0.63 us, on
* out_p, and ss_cold then moves by 1.1 mV between the last two 100 ns blocks,
* under the post's 2 mV. An end at 0.8 us failed that test at ss_hot.
.control
* the operating point's decision at the steady supply, which the start must reach too
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xrx.xsense.out_high) - v(xrx.xsense.out_low))
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim_op = $&sensed"
alterparam sense=0
reset

* XSPICE lowers trtol to 1 for the whole circuit once any A device is in it,
* and xtrtol sets it, so the start logic's bridges keep the grid of trtol 100
set xtrtol=100

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) vdd#branch v(trim) v(sense_en)
set wr_vecnames
set wr_singlescale

option trtol=100
tran 20p 0.9u 0 21.701388888889p
wrdata rx_preset.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd) v(trim) v(sense_en)
.endc
.end
