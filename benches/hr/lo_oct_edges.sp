* lo_oct_edges: conduction slots of the eight-phase LO on mixer_oct's gates
.include benches/common/lo_oct.spice

.param period={1/960e6}

* switch ends held at the TIA input common mode, so the gates see their own channel charge
vcm cm 0 {vdd/3}
vhigh high 0 {vlo}
xlo lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 0 lo_oct
xmix cm cm lo_0 lo_45 lo_90 lo_135 lo_180 lo_225 lo_270 lo_315 cm cm cm cm cm cm cm cm 0 mixer_oct

.control
* A switch conducts while its gate is above vdd/3 plus its threshold with the
* body effect, taken from the operating point with both ends at vdd/3.
op
let vth = @m.xmix.xm1.msky130_fd_pr__nfet_01v8[vth]
let level = v(cm) + vth
let turn_on_pct = 100*level/v(high)
echo "vth = $&vth"
echo "turn_on_pct = $&turn_on_pct"
set level = $&level

tran 0.5p 4.2n 0 0.5p

* third LO period, and lo_0's fourth rise after lo_315
foreach phase 0 45 90 135 180 225 270 315
  meas tran up$phase when v(lo_$phase)=$level rise=3
  meas tran down$phase when v(lo_$phase)=$level fall=3
end
meas tran up360 when v(lo_0)=$level rise=4

* gap_m runs from lo_m's turn-off to the next phase's turn-on
let gap_0 = (up45 - down0)*1e12
let gap_45 = (up90 - down45)*1e12
let gap_90 = (up135 - down90)*1e12
let gap_135 = (up180 - down135)*1e12
let gap_180 = (up225 - down180)*1e12
let gap_225 = (up270 - down225)*1e12
let gap_270 = (up315 - down270)*1e12
let gap_315 = (up360 - down315)*1e12

let conduct_min_ps = 1e3
let conduct_max_ps = 0
let gap_min_ps = 1e3
foreach phase 0 45 90 135 180 225 270 315
  let value = (down$phase - up$phase)*1e12
  echo "conduct_{$phase}_ps = $&value"
  if value < conduct_min_ps
    let conduct_min_ps = value
  end
  if value > conduct_max_ps
    let conduct_max_ps = value
  end
  let value = gap_$phase
  echo "gap_{$phase}_ps = $&value"
  if value < gap_min_ps
    let gap_min_ps = value
  end
end
echo "conduct_min_ps = $&conduct_min_ps"
echo "conduct_max_ps = $&conduct_max_ps"
echo "gap_min_ps = $&gap_min_ps"
.endc
.end
