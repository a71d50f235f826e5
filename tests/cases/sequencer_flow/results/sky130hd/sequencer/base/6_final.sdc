###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 1.0000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_ok}]
set_input_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {clk_ok}]
set_input_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_output_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {lfp_rst}]
set_output_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ready}]
set_output_delay 800.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rrl_rst}]
set_false_path\
    -from [list [get_ports {bias_ok}]\
           [get_ports {clk_ok}]\
           [get_ports {en}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {lfp_rst}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {rrl_rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {bias_ok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk_ok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
