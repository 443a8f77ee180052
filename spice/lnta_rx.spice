* Receiver top level and its RF couplers

* MIM units are 30 um wide at most. Each bottom plate (c1, the second pin)
* carries its metal3 load to substrate as an estimated wire load: 12.4 aF/um2
* over the MIM area plus 41 aF/um over the outer edge of the merged plate.

.subckt rx_input_couplers rf_in rf am_out gate_n gate_p vss

* antenna coupler, 30 pF, plate on the 50 ohm side
xc_in rf rf_in sky130_fd_pr__cap_mim_m3_1 w=30 l=31 mult=16 m=16
c_in_plate rf_in vss 205f

* gmn gate coupler, 15 pF, plate on rf inside the 1.2 pF node budget; 15 rather
* than 10 pF keeps 95% of rf on the gate against the bank's 0.9 pF
xc_gn gate_n rf sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=9 m=9
c_gn_plate rf vss 106f

* gmp gate coupler, 3 pF, plate on the low-impedance Am output
xc_gp gate_p am_out sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 mult=3 m=3
c_gp_plate am_out vss 25f
.ends rx_input_couplers

.subckt rx_output_couplers out_n out_p cop con vss

* output couplers, 30 pF, plates on the mixer side where C_sh holds the node;
* 30 rather than 20 pF, because the 14 to 21 ohm switches make their 5.5 ohm
* at 960 MHz count
xc_op out_p cop sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=18 m=18
c_op_plate cop vss 205f
xc_on out_n con sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 mult=18 m=18
c_on_plate con vss 205f
.ends rx_output_couplers

* The behavioural model's testbench takes the two halves apart, so the LNTA
* can be fitted between them.
.subckt rx_couplers rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss
xin rf_in rf am_out gate_n gate_p vss rx_input_couplers
xout out_n out_p cop con vss rx_output_couplers

* mixer input ammeters
vmix_p cop mix_p 0
vmix_n con mix_n 0
.ends rx_couplers

.subckt lnta_rx rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 sense_en weak trim ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
* the far ends of Rf, Rbn and Rbp close their loops here, outside the drawn core
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xfeed trim vdd vcore vss core_feed
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss mixer_quad
* the TIAs step R_F down with the trim
xtia_i i_p i_n bb_ip bb_in vcm ib_i trim vdd vss tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q trim vdd vss tia
xbias ibias ib_i ib_q ib_s vcm vdd vss bias_mirror
xsense sense_en ib_s weak vdd vss gm_sense
.ends lnta_rx

* The receiver without its gm/T sensor, whose bias output ib_s is a pin. A
* transient that needs only the sensor's decision runs this cell and takes the
* decision from an operating point of the whole receiver.
.subckt lnta_rx_path rf_in lo_0 lo_90 lo_180 lo_270 bb_ip bb_in bb_qp bb_qn seg_en_0 seg_en_1 trim ib_s ibias vdd vss
xcpl rf_in rf am_out gate_n gate_p out_n out_p mix_p mix_n vss rx_couplers
* the far ends of Rf, Rbn and Rbp close their loops here, outside the drawn core
xcore rf rf am_out gate_n gate_n gate_p gate_p out_n out_p seg_en_0 seg_en_1 vdd vss vcore lnta_core
xfeed trim vdd vcore vss core_feed
xmix mix_p mix_n lo_0 lo_90 lo_180 lo_270 i_p i_n q_p q_n vss mixer_quad
* the TIAs step R_F down with the trim
xtia_i i_p i_n bb_ip bb_in vcm ib_i trim vdd vss tia
xtia_q q_p q_n bb_qp bb_qn vcm ib_q trim vdd vss tia
xbias ibias ib_i ib_q ib_s vcm vdd vss bias_mirror
.ends lnta_rx_path
