* model block: the four path TIAs into hr_comb, two baseband tones of current at each path's phase, swept in level
.include header.spice
.include cells.spice
.include spice/tia.spice

.param amplitude=50u
vdd vdd 0 {vdd}
* the TIAs' trim, held low; --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {trim*vdd}
iref vdd ibias 20u
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd 0 bias_mirror_hr

* the two tones of the in-band test after the mixer, 1.0 and 1.2 MHz, path k
* leading path 0 by 45k degrees
iin_0p1 0 p0_p sin(0 {amplitude} 1.0e6 0 0 90)
iin_0p2 0 p0_p sin(0 {amplitude} 1.2e6 0 0 90)
iin_0n1 0 p0_n sin(0 {-amplitude} 1.0e6 0 0 90)
iin_0n2 0 p0_n sin(0 {-amplitude} 1.2e6 0 0 90)
iin_45p1 0 p45_p sin(0 {amplitude} 1.0e6 0 0 135)
iin_45p2 0 p45_p sin(0 {amplitude} 1.2e6 0 0 135)
iin_45n1 0 p45_n sin(0 {-amplitude} 1.0e6 0 0 135)
iin_45n2 0 p45_n sin(0 {-amplitude} 1.2e6 0 0 135)
iin_90p1 0 p90_p sin(0 {amplitude} 1.0e6 0 0 180)
iin_90p2 0 p90_p sin(0 {amplitude} 1.2e6 0 0 180)
iin_90n1 0 p90_n sin(0 {-amplitude} 1.0e6 0 0 180)
iin_90n2 0 p90_n sin(0 {-amplitude} 1.2e6 0 0 180)
iin_135p1 0 p135_p sin(0 {amplitude} 1.0e6 0 0 225)
iin_135p2 0 p135_p sin(0 {amplitude} 1.2e6 0 0 225)
iin_135n1 0 p135_n sin(0 {-amplitude} 1.0e6 0 0 225)
iin_135n2 0 p135_n sin(0 {-amplitude} 1.2e6 0 0 225)

xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd 0 tia_hr

* With the LO running, each path input sees the others through the mix
* nodes' switched capacitance, about 0.85 kohm across its inputs (1 mV on
* path 0's probe gives 5.06 mV at its own output at tt, 1 + 2 R_F/R). The
* tones see it as their source resistance.
xsource_0 p0_p p0_n 0 sky130_fd_pr__res_high_po w=5.73 l=13.6
xsource_45 p45_p p45_n 0 sky130_fd_pr__res_high_po w=5.73 l=13.6
xsource_90 p90_p p90_n 0 sky130_fd_pr__res_high_po w=5.73 l=13.6
xsource_135 p135_p p135_n 0 sky130_fd_pr__res_high_po w=5.73 l=13.6

xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

.control
save v(v0_p) v(v0_n) v(v45_p) v(v45_n) v(v90_p) v(v90_n) v(v135_p) v(v135_n)
set wr_singlescale
set wr_vecnames

* per-tone peak current of each input; the testbench puts in the levels that
* the model's judged two-tone level gives a path
foreach level 30u 60u 90u 120u
  alterparam amplitude=$level
  reset
  tran 2n 7u 0 2n
  wrdata tia_tones_$level v(v0_p) v(v0_n) v(v45_p) v(v45_n) v(v90_p) v(v90_n) v(v135_p) v(v135_n)
end
.endc
.end
