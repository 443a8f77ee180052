* eight-phase 12.5% bench LO, 0 V to vlo, period from the deck

* Each pulse is 12.5% wide at its 50% points, with 50 ps edges and 25 ohm
* drivers, lo_m being lo_0 delayed by m/360 of the period. running=0 holds
* lo_0 at vlo and the other seven at 0 V.
.subckt lo_oct lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 vss running=1
vlo_0 lo_0_drive vss pulse({vlo*(1-running)} {vlo} 0 50p 50p {period/8-50p} {period})
vlo_45 lo_45_drive vss pulse(0 {vlo*running} {period/8} 50p 50p {period/8-50p} {period})
vlo_90 lo_90_drive vss pulse(0 {vlo*running} {2*period/8} 50p 50p {period/8-50p} {period})
vlo_135 lo_135_drive vss pulse(0 {vlo*running} {3*period/8} 50p 50p {period/8-50p} {period})
vlo_180 lo_180_drive vss pulse(0 {vlo*running} {4*period/8} 50p 50p {period/8-50p} {period})
vlo_225 lo_225_drive vss pulse(0 {vlo*running} {5*period/8} 50p 50p {period/8-50p} {period})
vlo_270 lo_270_drive vss pulse(0 {vlo*running} {6*period/8} 50p 50p {period/8-50p} {period})
vlo_315 lo_315_drive vss pulse(0 {vlo*running} {7*period/8} 50p 50p {period/8-50p} {period})
rlo_0 lo_0_drive lo_0 25
rlo_45 lo_45_drive lo_45 25
rlo_90 lo_90_drive lo_90 25
rlo_135 lo_135_drive lo_135 25
rlo_180 lo_180_drive lo_180 25
rlo_225 lo_225_drive lo_225 25
rlo_270 lo_270_drive lo_270 25
rlo_315 lo_315_drive lo_315 25
.ends lo_oct
