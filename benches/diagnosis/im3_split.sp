* im3_split: lnta_rx's mixer and TIAs at the judged two tones, driven at RF by the core's Norton currents or at baseband, one part linear at a time
.include spice/lnta_rx.spice
.include $ROOT/build/im3_split/whatif.spice

* drive: 1 the core's Norton currents at RF into the running mixer, 2 the
* same mixer's baseband currents straight into the TIA inputs, the mixer
* still running with no RF drive
* linear_switches: each switch a linear on-resistance behind an ideal switch
* linear_output: the TIA output stages' devices as their linear macromodels
* cm_hold: 1 vcm from an ideal source, 2 each TIA's output common mode held
* by an ideal common-mode conductance
.param drive=1
.param linear_switches=0
.param linear_output=0
.param cm_hold=0
.param period={1/960e6}
.param drive_rf={drive == 1 ? 1 : 0}
.param drive_bb={drive == 2 ? 1 : 0}

vdd vdd 0 {vdd}
iref vdd ibias 20u

* Norton currents of the extracted core at LO + 1.0 and + 1.2 MHz
inorton_p_low 0 out_p sin(0 {drive_rf*norton_p_low_amp} 961e6 0 0 {norton_p_low_deg})
inorton_p_high 0 out_p sin(0 {drive_rf*norton_p_high_amp} 961.2e6 0 0 {norton_p_high_deg})
inorton_n_low 0 out_n sin(0 {drive_rf*norton_n_low_amp} 961e6 0 0 {norton_n_low_deg})
inorton_n_high 0 out_n sin(0 {drive_rf*norton_n_high_amp} 961.2e6 0 0 {norton_n_high_deg})

* the core's output admittance at 961 MHz
rout_pp out_p 0 {1/y_pp_g}
cout_pp out_p 0 {y_pp_c}
rout_nn out_n 0 {1/y_nn_g}
cout_nn out_n 0 {y_nn_c}

* The coupling between the outputs takes its capacitive part from a capacitor
* on a copy of the other output, whose current is copied over, because a
* B-source's ddt() left the RF runs' IM3 moving from one window to the next.
gout_pn out_p 0 out_n 0 {y_pn_g}
gout_np out_n 0 out_p 0 {y_np_g}
ecopy_n copy_n 0 out_n 0 1
ecopy_p copy_p 0 out_p 0 1
ccopy_n copy_n sense_pn {abs(y_pn_c)}
ccopy_p copy_p sense_np {abs(y_np_c)}
vsense_pn sense_pn 0 0
vsense_np sense_np 0 0
fout_pn out_p 0 vsense_pn {y_pn_c < 0 ? -1 : 1}
fout_np out_n 0 vsense_np {y_np_c < 0 ? -1 : 1}

* output couplers and mixer input ammeters as in lnta_rx
xout out_n out_p cop con 0 rx_output_couplers
vmix_p cop mix_p 0
vmix_n con mix_n 0

* four-phase 25% LO, 50 ps edges, 25 ohm drivers, as twotone.sp
vlo_0 lo_0_drive 0 pulse(0 {vlo} 0 50p 50p {period/4-50p} {period})
vlo_90 lo_90_drive 0 pulse(0 {vlo} {period/4} 50p 50p {period/4-50p} {period})
vlo_180 lo_180_drive 0 pulse(0 {vlo} {period/2} 50p 50p {period/4-50p} {period})
vlo_270 lo_270_drive 0 pulse(0 {vlo} {3*period/4} 50p 50p {period/4-50p} {period})
rlo_0 lo_0_drive lo_0 25
rlo_90 lo_90_drive lo_90 25
rlo_180 lo_180_drive lo_180 25
rlo_270 lo_270_drive lo_270 25

* the ideal switches close at the LO's mid level
.param switch_threshold={vlo/2}
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 sw_ip sw_in sw_qp sw_qn 0 mixer_quad_whatif

* baseband ammeters, mixer to TIA
vbb_ip sw_ip i_p 0
vbb_in sw_in i_n 0
vbb_qp sw_qp q_p 0
vbb_qn sw_qn q_n 0

* the RF run's baseband currents at 1.0 and 1.2 MHz, into the TIA inputs
ibb_ip_low 0 i_p sin(0 {drive_bb*bb_ip_low_amp} 1.0e6 0 0 {bb_ip_low_deg})
ibb_ip_high 0 i_p sin(0 {drive_bb*bb_ip_high_amp} 1.2e6 0 0 {bb_ip_high_deg})
ibb_in_low 0 i_n sin(0 {drive_bb*bb_in_low_amp} 1.0e6 0 0 {bb_in_low_deg})
ibb_in_high 0 i_n sin(0 {drive_bb*bb_in_high_amp} 1.2e6 0 0 {bb_in_high_deg})
ibb_qp_low 0 q_p sin(0 {drive_bb*bb_qp_low_amp} 1.0e6 0 0 {bb_qp_low_deg})
ibb_qp_high 0 q_p sin(0 {drive_bb*bb_qp_high_amp} 1.2e6 0 0 {bb_qp_high_deg})
ibb_qn_low 0 q_n sin(0 {drive_bb*bb_qn_low_amp} 1.0e6 0 0 {bb_qn_low_deg})
ibb_qn_high 0 q_n sin(0 {drive_bb*bb_qn_high_amp} 1.2e6 0 0 {bb_qn_high_deg})

* TIAs and bias as in lnta_rx, trim low
xtia_i i_p i_n bb_ip bb_in vcm_tia ib_i 0 vdd 0 tia_whatif
xtia_q q_p q_n bb_qp bb_qn vcm_tia ib_q 0 vdd 0 tia_whatif
xbias ibias ib_i ib_q ib_s vcm vdd 0 bias_mirror

* vcm to the TIAs from the mirror, or with cm_hold=1 from vhold_vcm, which
* the control block sets to the mirror's own operating point
.param vcm_held={cm_hold == 1 ? 1 : 0}
rvcm_mirror vcm vcm_tia {vcm_held ? 1e12 : 1m}
rvcm_held hold_vcm vcm_tia {vcm_held ? 1m : 1e12}
vhold_vcm hold_vcm 0 {vdd/3}

* With cm_hold=2 each output pair carries a common-mode-only conductance of
* 1 S to its own operating point, which leaves the differential mode alone.
* The gain is switched in after the first .op, so that op is the TIAs' own.
.csparam cm_conductance={cm_hold == 2 ? 1 : 0}
vhold_gain hold_gain 0 0
vhold_cm_i hold_cm_i 0 {vdd/3}
vhold_cm_q hold_cm_q 0 {vdd/3}
bhold_ip bb_ip 0 i=v(hold_gain)*((v(bb_ip) + v(bb_in))/2 - v(hold_cm_i))
bhold_in bb_in 0 i=v(hold_gain)*((v(bb_ip) + v(bb_in))/2 - v(hold_cm_i))
bhold_qp bb_qp 0 i=v(hold_gain)*((v(bb_qp) + v(bb_qn))/2 - v(hold_cm_q))
bhold_qn bb_qn 0 i=v(hold_gain)*((v(bb_qp) + v(bb_qn))/2 - v(hold_cm_q))

cload_ip bb_ip 0 2p
cload_in bb_in 0 2p
cload_qp bb_qp 0 2p
cload_qn bb_qn 0 2p

* The record starts at 1.4 us and runs to 7 us with twotone.sp's steps. The
* last 5 us is measured, and the same window 0.5 us earlier shows that the
* tones have settled.
.control
op
let vcm_op = v(vcm)
let cm_op_i = (v(bb_ip) + v(bb_in))/2
let cm_op_q = (v(bb_qp) + v(bb_qn))/2
alter vhold_vcm = $&vcm_op
alter vhold_cm_i = $&cm_op_i
alter vhold_cm_q = $&cm_op_q
alter vhold_gain = $&cm_conductance

save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vcm_tia) i(vbb_ip) i(vbb_in) i(vbb_qp) i(vbb_qn)
set wr_vecnames
set wr_singlescale
tran 20p 7u 1.4u 20p
wrdata im3_split.txt v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(vcm_tia) i(vbb_ip) i(vbb_in) i(vbb_qp) i(vbb_qn)
.endc
.end
