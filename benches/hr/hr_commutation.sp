* hr_commutation: mixer_oct on the eight-phase LO with the wanted, 3 LO and 5 LO tones
.include benches/common/lo_oct.spice

.param period={1/960e6}
.param tone=100u
.param lo_hz={1/period}

vcm cm 0 {vdd/3}
xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct

* RF current source with a 1 kohm bank-like output resistance on each side:
* LO + 1 MHz, 3 LO - 2 MHz and 5 LO + 3 MHz at equal levels
irf_p cm source_p dc 0 sin(0 {tone} {lo_hz + 1e6})
irf3_p cm source_p dc 0 sin(0 {tone} {3*lo_hz - 2e6})
irf5_p cm source_p dc 0 sin(0 {tone} {5*lo_hz + 3e6})
irf_n source_n cm dc 0 sin(0 {tone} {lo_hz + 1e6})
irf3_n source_n cm dc 0 sin(0 {tone} {3*lo_hz - 2e6})
irf5_n source_n cm dc 0 sin(0 {tone} {5*lo_hz + 3e6})
rsource_p source_p cm 1k
rsource_n source_n cm 1k
vmix_p source_p mix_p 0
vmix_n source_n mix_n 0

xmix mix_p mix_n lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 p0_p p0_n p45_p p45_n p90_p p90_n p135_p p135_n 0 mixer_oct

* stand-in path loads of 10 ohm to vdd/3, each through an ammeter
vp0_p p0_p load0_p 0
vp0_n p0_n load0_n 0
vp45_p p45_p load45_p 0
vp45_n p45_n load45_n 0
vp90_p p90_p load90_p 0
vp90_n p90_n load90_n 0
vp135_p p135_p load135_p 0
vp135_n p135_n load135_n 0
rload0_p load0_p cm 10
rload0_n load0_n cm 10
rload45_p load45_p cm 10
rload45_n load45_n cm 10
rload90_p load90_p cm 10
rload90_n load90_n cm 10
rload135_p load135_p cm 10
rload135_n load135_n cm 10

.control
save i(vmix_p) i(vmix_n) i(vp0_p) i(vp0_n) i(vp45_p) i(vp45_n) i(vp90_p) i(vp90_n) i(vp135_p) i(vp135_n)
set wr_vecnames
set wr_singlescale

* 50 ns to settle, then the 1 us window
tran 5p 1.05u 0 5p
wrdata commutation.txt i(vmix_p) i(vmix_n) i(vp0_p) i(vp0_n) i(vp45_p) i(vp45_n) i(vp90_p) i(vp90_n) i(vp135_p) i(vp135_n)
.endc
.end
