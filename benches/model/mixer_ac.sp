* model block: mixer with the I switches held on, TIA inputs as short circuits
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vlo_0 lo_0_drive 0 {vlo}
vlo_90 lo_90_drive 0 0
vlo_180 lo_180_drive 0 0
vlo_270 lo_270_drive 0 0
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

* the TIAs hold the mixer at their input common mode
vcm cm 0 {vdd/3}
vdrive_p cm mix_p dc 0 ac 0.5
vdrive_n cm mix_n dc 0 ac 0.5 180
vout_ip i_p cm 0
vout_in i_n cm 0
vout_qp q_p cm 0
vout_qn q_n cm 0

xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n 0 mixer_quad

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
