current_design sequencer

# 250 kHz chopper clock
set clock_period 4000.0
create_clock -name clk -period $clock_period [get_ports clk]
# Jitter of the bench's clock counts against setup only, since hold is checked on one edge.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input is driven by a kit buffer inside the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each sequencer output drives one kit buffer and its wire.
set sequencer_outputs [get_ports {lfp_rst rrl_rst ready}]
set_load 0.01 $sequencer_outputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk $sequencer_outputs

# EN, bias_ok and clk_ok reach only the asynchronous resets and, for EN, the tap selects, and come from the
# analog blocks with no relation to CLK. Their release needs no recovery check: at the first edge after it, every
# register but the synchronizer's first stage loads its own reset value, and the second stage settles the first.
# EN's paths to the tap selects are left untimed as well, since the wake-up after EN lasts tens of CLK periods.
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports {en bias_ok clk_ok}]
set_false_path -from [get_ports {en bias_ok clk_ok}]

# Tap selects, each on two NMOS or two PMOS switch gates and their wire
set tap_selects [get_ports {sel[*] selb[*]}]
set_load 0.015 $tap_selects

# CODE comes from the macro's pins and is static in use, so the decoder gets a plain delay bound, not I/O
# delays on CLK.
set_max_delay 10.0 -from [get_ports {code[*]}] -to $tap_selects

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
