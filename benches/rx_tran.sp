* rx_tran: supply ramp with the LO running, then a start with the TIA nodes preset to vdd
.include spice/lnta_rx.spice
.include spice/tia.spice
.include benches/common/gain_enables.spice
.include benches/common/lo_quad.spice

* KLU measured 7% faster than the default solver on this deck (tt, 300 ns)
.option klu
.option trtol=100

* preset=0: 100 ns supply ramp; preset=1: steady supply, TIA inputs and outputs released from vdd
.param preset=0
.param period={1/960e6}

vdd vdd 0 pwl(0 {preset*vdd} 100n {vdd})
iref vdd ibias 20u

* -50 dBm at LO + 1 MHz from 50 ohm
vrf source 0 dc 0 sin(0 2m 961e6)
rsource source rf_in 50

* four-phase 25% bench LO
xlo lo_0 lo_90 lo_180 lo_270 0 lo_quad

xenables seg_en_0 seg_en_1 vdd 0 gain_enables

* The chip's start as gain_control runs it (rtl/gain_control.sv). Reset is
* released 50 ns after the supply is up, half a clock period before a rising
* edge of the 26 MHz control clock, as in gain_step. The reset synchroniser
* ends at the second edge and sense_en rises at the third. The window lasts
* SENSE_CYCLES = 12 cycles, and its last edge closes it and loads the trim
* register with weak as the synchroniser's two flops took it, so weak is
* sampled two cycles before the trim edge. The three flops below run only on
* those last three edges; the synchroniser's earlier samples never reach the
* register.
.param clock={1/26e6}
.param t_release={(1 - preset)*100n + 50n}
.param t_open={t_release + clock/2 + 2*clock}
.param t_decide={t_open + 12*clock}
.param t_sync={t_decide - 2*clock}
vsense_en sense_drive 0 pwl(0 0 {t_open} 0 {t_open + 200p} {vdd} {t_decide} {vdd} {t_decide + 200p} 0)
rsense_en sense_drive sense_en 500

* The window's corners and the register's events are breakpoints, and each
* restarts the time grid at another phase of the LO. The last corner of
* vsample, a whole number of LO periods from t = 0 and after every event of
* the window, puts the grid back where the supply ramp's end leaves it, which
* is the grid that the step was checked on. Without it the mixer currents of
* lnta_rx_hr's rx_tran moved by up to 0.3% at tt.
.param t_align={(floor((t_decide + 20n)/period) + 1)*period}
vsample sample 0 pwl(0 0 {t_sync} 0 {t_sync + 200p} {vdd} {t_sync + clock/2} {vdd} {t_sync + clock/2 + 200p} 0
+ {t_sync + clock} 0 {t_sync + clock + 200p} {vdd} {t_sync + 1.5*clock} {vdd} {t_sync + 1.5*clock + 200p} 0
+ {t_decide} 0 {t_decide + 200p} {vdd} {t_align} {vdd})
alogic [weak sample] [weak_d sample_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
async_1 weak_d sample_d null null weak_1 null trim_register
async_2 weak_1 sample_d null null weak_2 null trim_register
aregister weak_2 sample_d null null trim_d null trim_register
.model trim_register d_dff ic=0
adrive [trim_d] [trim_drive] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
rtrim trim_drive trim 500

* gm_sense stands as its port behaviour, from the second circuit's operating point
.include benches/common/sense_port.spice
.param port_current=0 port_level=0 port_conductance=0 port_draw=0 port_decision=0
xport sense_en ib_s weak vdd 0 sense_port supply={vdd} current={port_current} level={port_level}
+ conductance={port_conductance} draw={port_draw} decision={port_decision}

xrx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd 0 lnta_rx_path

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* held only while the operating point is found, so the ramp start sees 0 V here
.ic v(bb_ip)={preset*vdd} v(bb_in)={preset*vdd} v(bb_qp)={preset*vdd} v(bb_qn)={preset*vdd}
.ic v(xrx.i_p)={preset*vdd} v(xrx.i_n)={preset*vdd} v(xrx.q_p)={preset*vdd} v(xrx.q_n)={preset*vdd}

* The maximum step is a 48th of the 960 MHz LO period. The LO has no
* breakpoints, and trtol is raised so that the truncation error never cuts a
* step either, so every step after the start is exactly that long and every LO
* slot sees the same grid, which keeps the phases' numerical errors alike. At
* the default trtol the LO edges cut the steps of a 64th to 0.6 to 0.9 of it,
* unlike from slot to slot at ss_hot and ff_cold. The uniform 48th reads the
* figures within 0.02 dB and 0.001 us of that run at tt (Design notes,
* section CI time).
* Each start ends one baseband period (1 us) after its slowest settling plus
* a little margin. Where the trim engages (ss_hot), core_feed slews vcore
* up from about 0.3 us after the trim edge, and the bank outputs are within
* 10 mV of their final levels at about 1.75 us after t = 0 in the ramp start.
* The post refuses a window that still moves or that opens before the
* levels have settled.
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
alterparam preset=0
reset

* XSPICE lowers trtol to 1 for the whole circuit once any A device is in it,
* and xtrtol sets it, so the start logic's bridges keep the grid of trtol 100
set xtrtol=100

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) vdd#branch v(trim) v(sense_en) v(weak) v(ib_s)
set wr_vecnames
set wr_singlescale

* stages for make rx_tran, which prints the last one while ngspice runs
echo "progress: ramp start, 2.8 us of transient (about half the run)"
tran 20p 2.8u 0 21.701388888889p
wrdata rx_ramp.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd) v(trim) v(sense_en) v(weak) v(ib_s)

alterparam preset=1
reset
echo "progress: preset start, 2.7 us of transient (the second half)"
tran 20p 2.7u 0 21.701388888889p
wrdata rx_preset.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_in) v(xrx.am_out) v(xrx.out_p) v(xrx.out_n) v(xrx.vcm) v(vdd) i(vdd) v(trim) v(sense_en) v(weak) v(ib_s)
echo "progress: both starts simulated, measuring"
.endc
.end
