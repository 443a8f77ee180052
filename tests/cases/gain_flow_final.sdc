###############################################################################
# Created by write_sdc
###############################################################################
current_design gain_control
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 38.4600 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 7.6920 -clock [get_clocks {clk}] -add_delay [get_ports {gain_code[0]}]
set_input_delay 7.6920 -clock [get_clocks {clk}] -add_delay [get_ports {gain_code[1]}]
set_input_delay 7.6920 -clock [get_clocks {clk}] -add_delay [get_ports {load}]
set_output_delay 7.6920 -clock [get_clocks {clk}] -add_delay [get_ports {seg_en[0]}]
set_output_delay 7.6920 -clock [get_clocks {clk}] -add_delay [get_ports {seg_en[1]}]
set_false_path\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0500 [get_ports {seg_en[1]}]
set_load -pin_load 0.0500 [get_ports {seg_en[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {load}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {gain_code[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {gain_code[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
