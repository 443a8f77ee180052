* mixer_ron: on-resistance of a mixer_quad and a mixer_oct switch at the TIA input common mode

* 1 mV across the switch, both ends 0.5 mV either side of vdd/3
.param across=1m
vgate on 0 {vlo}
vcm cm 0 {vdd/3}
vhigh high 0 {vdd/3 + across/2}
vlow low 0 {vdd/3 - across/2}

* mixer_quad with lo_0 on, the switch from mix_p to i_p
vquad_mix high quad_mix_p 0
vquad_path quad_i_p low 0
xquad quad_mix_p cm on 0 0 0 quad_i_p cm cm cm 0 mixer_quad

* mixer_oct with lo_0 on, the switch from mix_p to p0_p
voct_mix high oct_mix_p 0
voct_path oct_p0_p low 0
xoct oct_mix_p cm on 0 0 0 0 0 0 0 oct_p0_p cm cm cm cm cm cm cm 0 mixer_oct

.control
op
let across = v(high) - v(low)
let ron_quad_ohm = across/i(vquad_mix)
let ron_oct_ohm = across/i(voct_mix)
let ron_ratio = ron_oct_ohm/ron_quad_ohm
echo "ron_quad_ohm = $&ron_quad_ohm"
echo "ron_oct_ohm = $&ron_oct_ohm"
echo "ron_ratio = $&ron_ratio"
.endc
.end
