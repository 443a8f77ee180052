* gm_sense: the gm/T sensor's decision, reading, settling and supply current at one point
vdd vdd 0 {vdd}

* the bias mirror and the reference unit have supplies of their own, so that
* i(vdd) is the sensor's current alone
vdd_bias vdd_bias 0 {vdd}
iref vdd_bias ibias 20u
xbias ibias ib_i ib_q ib vcm vdd_bias 0 bias_mirror

* sense window as gain_control opens it, 12 cycles of 26 MHz from 20 ns
.param window_start=20n
.param window=460n
vsense sense_en 0 pulse(0 {vdd} {window_start} 200p 200p 10u 20u)
xsense sense_en ib weak vdd 0 gm_sense

* reference unit: the bank unit's two devices at their own trip point, whose
* gm/T the reading is compared with
vdd_unit vdd_unit 0 {vdd}
xunit_n unit unit 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xunit_p unit unit vdd_unit vdd_unit sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Reading. Once the window has closed, a test current ramps from -1 to +1 mA
* into out_high and out of out_low, which adds to both PTAT injections alike.
* Where the comparator's inputs cross, the injections plus the test current
* equal the arrays' current, so the post reads the sensor's margin from the
* crossing. It acts only after weak has been sampled.
.param ramp_start={window_start + window + 40n}
.param ramp=1u
itest xsense.out_low xsense.out_high pwl(0 0 {window_start + window} 0 {ramp_start} -1m {ramp_start + ramp} 1m)
.csparam stop={ramp_start + ramp}
.csparam ramp_begin={ramp_start}
.csparam ramp_length={ramp}
.csparam window_end={window_start + window}

.control
op
let unit_gm_ms = (@m.xunit_n.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xunit_p.msky130_fd_pr__pfet_01v8_lvt[gm])*1000
let unit_trip_v = v(unit)
print unit_gm_ms unit_trip_v > gm_sense_unit.txt
save v(sense_en) v(weak) v(xsense.out_high) v(xsense.out_low) i(vdd)
+ @m.xsense.xmpout.msky130_fd_pr__pfet_01v8[id] @m.xsense.xmnout.msky130_fd_pr__nfet_01v8[id]
tran 1n $&stop
let source_ua = @m.xsense.xmpout.msky130_fd_pr__pfet_01v8[id]*1e6
let sink_ua = @m.xsense.xmnout.msky130_fd_pr__nfet_01v8[id]*1e6
let supply_ma = -i(vdd)*1000
set wr_vecnames
set wr_singlescale
wrdata gm_sense.txt v(sense_en) v(weak) v(xsense.out_high) v(xsense.out_low) supply_ma source_ua sink_ua
print ramp_begin ramp_length window_end > gm_sense_times.txt
.endc
.end
