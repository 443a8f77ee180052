* model block: mixer_oct with the path 0 switches held on, TIA inputs as short circuits
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* held on as benches/hr/held_on.spice: lo_0 at vlo, the other seven low, each through 25 ohm
vlo_0 lo_0_drive 0 {vlo}
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45 0 25
rlo_90 lo_90 0 25
rlo_135 lo_135 0 25
rlo_180 lo_180 0 25
rlo_225 lo_225 0 25
rlo_270 lo_270 0 25
rlo_315 lo_315 0 25

* the TIAs hold every path input at their common mode; path 0 is read as i_p and i_n
vcm cm 0 {vdd/3}
vdrive_p cm mix_p dc 0 ac 0.5
vdrive_n cm mix_n dc 0 ac 0.5 180
vout_ip p0_p cm 0
vout_in p0_n cm 0
vout_45p p45_p cm 0
vout_45n p45_n cm 0
vout_90p p90_p cm 0
vout_90n p90_n cm 0
vout_135p p135_p cm 0
vout_135n p135_n cm 0

xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 mixer_oct

.control
save v(mix_p) v(mix_n) i(vdrive_p) i(vdrive_n) i(vout_ip) i(vout_in)
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
wrdata mixer_baseband.txt v(mix_p) v(mix_n) i(vdrive_p) i(vdrive_n) i(vout_ip) i(vout_in)
ac lin 1 960e6 960e6
wrdata mixer_carrier.txt v(mix_p) v(mix_n) i(vdrive_p) i(vdrive_n) i(vout_ip) i(vout_in)
.endc
.end
