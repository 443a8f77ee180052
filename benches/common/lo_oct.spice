* eight-phase 12.5% bench LO, 0 V to vlo, period from the deck

* Each phase is 12.5% wide at its 50% points, with 25 ohm drivers, lo_m being
* lo_0 delayed by m/360 of the period. The edges are raised cosines over
* 67.8 ps, which give the 40 ps from 10 to 90% of a 50 ps linear ramp. They
* are behavioural sources of time, because a pulse source's corners are
* breakpoints that cut every following step to a tenth of the ramp, 16 times
* a period, and nearly doubled the receiver's transients. running=0 holds
* lo_0 at vlo and the other seven at 0 V.
.param lo_edge=67.8p
.func lo_rise(x) {x <= 0 ? 0 : (x >= lo_edge ? 1 : 0.5 - 0.5*cos(pi*x/lo_edge))}
.func lo_slot(t) {lo_rise(t) - lo_rise(t - period/8)}
.func lo_phase(k) {lo_slot(period*(time/period - k/8 + 1 + lo_edge/(2*period) - 25p/period - floor(time/period - k/8 + 1 + lo_edge/(2*period) - 25p/period)))}

.subckt lo_oct lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 vss running=1
blo_0 lo_0_drive vss v=vlo*(running*lo_phase(0) + 1 - running)
blo_45 lo_45_drive vss v=vlo*running*lo_phase(1)
blo_90 lo_90_drive vss v=vlo*running*lo_phase(2)
blo_135 lo_135_drive vss v=vlo*running*lo_phase(3)
blo_180 lo_180_drive vss v=vlo*running*lo_phase(4)
blo_225 lo_225_drive vss v=vlo*running*lo_phase(5)
blo_270 lo_270_drive vss v=vlo*running*lo_phase(6)
blo_315 lo_315_drive vss v=vlo*running*lo_phase(7)
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45_drive lo_45 25
rlo_90 lo_90_drive lo_90 25
rlo_135 lo_135_drive lo_135 25
rlo_180 lo_180_drive lo_180 25
rlo_225 lo_225_drive lo_225 25
rlo_270 lo_270_drive lo_270 25
rlo_315 lo_315_drive lo_315 25
.ends lo_oct
