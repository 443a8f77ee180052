* gain_step: the receiver steps full gain, -6 dB, -2.5 dB and back to full gain with the LO running, gain_control co-simulated in Icarus
.include spice/lnta_rx.spice
.include spice/tia.spice

.param period={1/960e6}
.param clock={1/26e6}

* The wanted tone sits 1 MHz above the LO, as in rx_tran, because the step
* sizes move with the baseband frequency. On the schematic a 4 MHz tone read
* the -6 dB step 0.38 dB smaller than rf_ac's held-on Gm does. The post script
* fits the tone and a level to windows of half a baseband period (500 ns),
* which read the wanted sideband as a whole period would, with baseband
* offset and image left out, and so keep the record short.
.param offset=1e6

* The first mode holds the start: the sense window, the trim edge at
* 0.636 us and the banks' settling from it, then its own last window. Where
* the trim engages (ss_hot) core_feed slews vcore up from about 0.3 us
* after that edge, and the levels settle near 1.75 us. Each later mode is long enough to show a settling of up to
* 1.3 us on those windows, because the doubled banks settle from a step in
* up to 1.22 us (ss_cold, the -6 dB mode).
.param first=2.4u
.param dwell=1.8u
.param max_step=100p
.csparam stop={first + 3*dwell}
.csparam max_step={max_step}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* -50 dBm at LO + 1 MHz from 50 ohm
vrf source 0 dc 0 sin(0 2m {1/period + offset})
rsource source rf_in 50

* four-phase 25% LO, 50 ps edges, 25 ohm drivers
* Each phase is written as its low part, so that all four are high at the
* operating point. The mixer nodes then start at the TIA input common mode
* rather than floating, and the LNTA outputs start within 1 mV of their
* running levels rather than 15 mV away and 0.8 us from them. The phases
* overlap only in the first LO period.
vlo_0 lo_0_drive 0 pulse({vlo} 0 {period/4} 50p 50p {3*period/4-50p} {period})
vlo_90 lo_90_drive 0 pulse({vlo} 0 {period/2} 50p 50p {3*period/4-50p} {period})
vlo_180 lo_180_drive 0 pulse({vlo} 0 {3*period/4} 50p 50p {3*period/4-50p} {period})
vlo_270 lo_270_drive 0 pulse({vlo} 0 {period} 50p 50p {3*period/4-50p} {period})
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_path

* gm_sense stands as its port behaviour, from the second circuit's operating point
.include benches/common/sense_port.spice
.param port_current=0 port_level=0 port_conductance=0 port_draw=0 port_decision=0
xport sense_en ib_s weak vdd 0 sense_port supply={vdd} current={port_current} level={port_level}
+ conductance={port_conductance} draw={port_draw} decision={port_decision}

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* control clock, 26 MHz with 500 ps edges, rising at clock/2 + k clock
vclk clk 0 pulse(0 {vdd} {clock/2} 500p 500p {clock/2-500p} {clock})

* Each strobe is the clock period that starts at the falling edge before a
* step, and the code changes one period ahead of it, so both are set up half a
* period before the rising edge that takes them. The enables change there.
.param strobe_1={floor(first/clock)*clock}
.param strobe_2={floor((first + dwell)/clock)*clock}
.param strobe_3={floor((first + 2*dwell)/clock)*clock}
.param edge=500p

* reset released at the second falling edge
vrst rst_n 0 pwl(0 0 {2*clock} 0 {2*clock + edge} {vdd})

* load strobes
vload load 0 pwl(0 0
+ {strobe_1} 0 {strobe_1 + edge} {vdd} {strobe_1 + clock} {vdd} {strobe_1 + clock + edge} 0
+ {strobe_2} 0 {strobe_2 + edge} {vdd} {strobe_2 + clock} {vdd} {strobe_2 + clock + edge} 0
+ {strobe_3} 0 {strobe_3 + edge} {vdd} {strobe_3 + clock} {vdd} {strobe_3 + clock + edge} 0)

* gain code 2 (-6 dB), then 1 (-2.5 dB), then 0 (full gain)
vcode_1 code_1 0 pwl(0 0
+ {strobe_1 - clock} 0 {strobe_1 - clock + edge} {vdd}
+ {strobe_2 - clock} {vdd} {strobe_2 - clock + edge} 0)
vcode_0 code_0 0 pwl(0 0
+ {strobe_2 - clock} 0 {strobe_2 - clock + edge} {vdd}
+ {strobe_3 - clock} {vdd} {strobe_3 - clock + edge} 0)

* weak comes from the sensor's port behaviour and the retrim strobe is held low,
* so the logic runs the chip's start: reset release, the sense window, the
* trim decision into the receiver's trim pin, then the gain steps
vretrim retrim 0 0

* logic inputs at half the supply
* XSPICE bridges and d_cosim default to 1 ns of delay. The bridges get 10 ps,
* and the logic's own 1 ns stays as a gate delay.
acontrol [weak retrim code_1 code_0 load rst_n clk] [weak_d retrim_d code_1_d code_0_d load_d rst_n_d clk_d] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* gain_control behind its d_cosim wrapper; vlnggen and ivlng take the first
* node of a vector as its most significant bit
alogic [weak_d retrim_d code_1_d code_0_d load_d rst_n_d clk_d]
+ [trim_d sense_en_d seg_en_1_d seg_en_0_d] gain_logic
.model gain_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gain_control_cosim.vvp"]

* enables at vdd levels with 200 ps edges, through 500 ohm for the output
* resistance of the driving cell
aenable [seg_en_1_d seg_en_0_d] [seg_en_1_drive seg_en_0_drive] enable_out
.model enable_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
renable_1 seg_en_1_drive seg_en_1 500
renable_0 seg_en_0_drive seg_en_0 500

* sense window and trim through the same 500 ohm
atrim [sense_en_d trim_d] [sense_en_drive trim_drive] enable_out
rsense_en sense_en_drive sense_en 500
rtrim trim_drive trim 500

* The maximum step is 100 ps, as in clocked_noise_gain. At 50 ps and xtrtol 7
* the three steps read within 0.015 dB and the conversion gains within
* 0.03 dB of these at tt (Design notes, section Gain steps).
* XSPICE lowers trtol from 7 to 1 for the whole circuit once any A device is
* in it, and xtrtol sets it. At 7 the truncation error held the steps between
* the LO's breakpoints to 5 to 20 ps, with 67 time points an LO period and a
* seventh of the steps rejected. At 100 it cuts no step, so the breakpoints
* and the maximum step set the grid (43 points a period). The steps, gains
* and settling then read within 0.003 dB, 0.007 dB and 0.001 us of the run at
* 7 at tt, and within 0.010 dB, 0.014 dB and 0.006 us at ss_hot (Design
* notes, section CI time).
.control
* The sensor's decision and its port behaviour come from two operating points
* of a second circuit, the receiver held on beside the sensor with sense_en
* high under this run's own header. ngspice takes > as its own redirection,
* so sed writes the header itself.
shell sed -n -e wsense_port_op.cir -e /^.include.cells.spice/q run.sp
echo .include benches/common/sense_port_op.spice >> sense_port_op.cir
echo .end >> sense_port_op.cir
source sense_port_op.cir
op
let sensed = v(weak) gt 0.5*v(vdd)
let sense_compare_mv = 1000*(v(xsense.out_high) - v(xsense.out_low))
let port_current = -i(vport_ib)
let port_level = v(ib_s)
let port_draw = i(vport_vdd)
echo "sense_compare_mv = $&sense_compare_mv"
echo "trim_op = $&sensed"
set decision = "$&sensed"
set current = "$&port_current"
set level = "$&port_level"
set draw = "$&port_draw"

* 1 uA more into the mirror output for the sensor's port conductance
alter iport_probe dc = 1u
op
let conductance = ($current + i(vport_ib))/(v(ib_s) - $level)
set conductance = "$&conductance"
let sense_ib_ua = 1e6*$current
let sense_ib_kohm = 1e-3/conductance
let sense_vdd_ma = 1e3*$draw
echo "sense_ib_ua = $&sense_ib_ua"
echo "sense_ib_v = $level"
echo "sense_ib_kohm = $&sense_ib_kohm"
echo "sense_vdd_ma = $&sense_vdd_ma"
remcirc
setcirc 1

alterparam port_decision=$decision
alterparam port_current=$current
alterparam port_level=$level
alterparam port_conductance=$conductance
alterparam port_draw=$draw
reset

set xtrtol=100
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(seg_en_0) v(seg_en_1) v(vdd) v(trim) v(sense_en) v(weak) v(ib_s)
tran 130.2083333p $&stop 0 $&max_step

* eight points an LO period on a uniform grid, which keeps the table small
linearize
set wr_vecnames
set wr_singlescale
wrdata gain_step.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(seg_en_0) v(seg_en_1) v(vdd) v(trim) v(sense_en) v(weak) v(ib_s)
.endc
.end
