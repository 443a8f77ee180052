* model block: the four path TIAs into hr_comb, each driven by a differential current at its path's phase
.include header.spice
.include cells.spice
.include spice/tia.spice

vdd vdd 0 {vdd}
* the TIAs' trim, held low; --at trim=1 runs them trimmed
.param trim=0
vtrim trim 0 {trim*vdd}
iref vdd ibias 20u
xbias ibias ib_0 ib_45 ib_90 ib_135 ib_s vcm vdd 0 bias_mirror_hr

* path k leads path 0 by 45k degrees, as a tone above the LO gives it
iin_0p 0 p0_p dc 0 ac 0.5 0
iin_0n 0 p0_n dc 0 ac 0.5 180
iin_45p 0 p45_p dc 0 ac 0.5 45
iin_45n 0 p45_n dc 0 ac 0.5 225
iin_90p 0 p90_p dc 0 ac 0.5 90
iin_90n 0 p90_n dc 0 ac 0.5 270
iin_135p 0 p135_p dc 0 ac 0.5 135
iin_135n 0 p135_n dc 0 ac 0.5 315

xtia_0 p0_p p0_n v0_p v0_n vcm ib_0 trim vdd 0 tia_hr
xtia_45 p45_p p45_n v45_p v45_n vcm ib_45 trim vdd 0 tia_hr
xtia_90 p90_p p90_n v90_p v90_n vcm ib_90 trim vdd 0 tia_hr
xtia_135 p135_p p135_n v135_p v135_n vcm ib_135 trim vdd 0 tia_hr
xcomb v0_p v0_n v45_p v45_n v90_p v90_n v135_p v135_n bb_ip bb_in bb_qp bb_qn 0 hr_comb

* baseband loads
cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* output probes, off until the output resistance runs
iout_ip 0 bb_ip dc 0 ac 0
iout_in 0 bb_in dc 0 ac 0 180
iout_qp 0 bb_qp dc 0 ac 0
iout_qn 0 bb_qn dc 0 ac 0 180

.control
save v(p0_p) v(p0_n) v(p45_p) v(p45_n) v(p90_p) v(p90_n) v(p135_p) v(p135_n)
+ v(v0_p) v(v0_n) v(v45_p) v(v45_n) v(v90_p) v(v90_n) v(v135_p) v(v135_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
set wr_singlescale
set wr_vecnames

* transimpedance of every path and the recombination
ac dec 20 10e3 20e6
wrdata tia_transimpedance.txt v(p0_p) v(p0_n) v(p45_p) v(p45_n) v(p90_p) v(p90_n) v(p135_p) v(p135_n)
+ v(v0_p) v(v0_n) v(v45_p) v(v45_n) v(v90_p) v(v90_n) v(v135_p) v(v135_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
ac lin 1 960e6 960e6
wrdata tia_carrier.txt v(p0_p) v(p0_n) v(p45_p) v(p45_n) v(p90_p) v(p90_n) v(p135_p) v(p135_n)

* output resistance of I and then Q, the paths undriven
alter iin_0p acmag=0
alter iin_0n acmag=0
alter iin_45p acmag=0
alter iin_45n acmag=0
alter iin_90p acmag=0
alter iin_90n acmag=0
alter iin_135p acmag=0
alter iin_135n acmag=0
alter iout_ip acmag=0.5
alter iout_in acmag=0.5
ac lin 1 100e3 100e3
wrdata comb_output_i.txt v(bb_ip) v(bb_in)
alter iout_ip acmag=0
alter iout_in acmag=0
alter iout_qp acmag=0.5
alter iout_qn acmag=0.5
ac lin 1 100e3 100e3
wrdata comb_output_q.txt v(bb_qp) v(bb_qn)
.endc
.end
