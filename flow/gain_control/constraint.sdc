# gain_control: 26 MHz control clock with a 5% derate

current_design gain_control

set period 38.46
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# synchronous inputs and outputs
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {gain_code[*] load retrim}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {seg_en[*] sense_en trim}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {gain_code[*] load retrim rst_n weak}]
set_load 0.05 [get_ports {seg_en[*] sense_en trim}]

# weak comes from the analog sensor with no relation to clk and enters through
# the two synchroniser flops, so its own path into the first of them is not timed
set_false_path -from [get_ports weak]

# rst_n asserts asynchronously and is released through the two-stage
# synchroniser, so its own path into the synchroniser is not timed
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
