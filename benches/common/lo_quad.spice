* four-phase 25% bench LO, 0 V to vlo, period from the deck

* Each phase is 25% wide at its 50% points, with raised-cosine edges over
* 67.8 ps (the 40 ps from 10 to 90% of a 50 ps linear ramp) and 25 ohm
* drivers, lo_k being lo_0 delayed by k/360 of the period. The phases are
* behavioural sources of time, because a pulse source's corners are
* breakpoints that cut every following step to a tenth of the ramp.
* running=0 holds lo_0 at vlo and the other three at 0 V.
.param lo_quad_edge=67.8p
.func lo_quad_rise(x) {x <= 0 ? 0 : (x >= lo_quad_edge ? 1 : 0.5 - 0.5*cos(pi*x/lo_quad_edge))}
.func lo_quad_slot(t) {lo_quad_rise(t) - lo_quad_rise(t - period/4)}
.func lo_quad_phase(k) {lo_quad_slot(period*(time/period - k/4 + 1 + lo_quad_edge/(2*period) - 25p/period - floor(time/period - k/4 + 1 + lo_quad_edge/(2*period) - 25p/period)))}

.subckt lo_quad lo_0 lo_90 lo_180 lo_270 vss running=1
blo_0 lo_0_drive vss v=vlo*(running*lo_quad_phase(0) + 1 - running)
blo_90 lo_90_drive vss v=vlo*running*lo_quad_phase(1)
blo_180 lo_180_drive vss v=vlo*running*lo_quad_phase(2)
blo_270 lo_270_drive vss v=vlo*running*lo_quad_phase(3)
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25
.ends lo_quad
