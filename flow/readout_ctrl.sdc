# readout_ctrl at 50 MHz, timed with a 5% derate

current_design readout_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Neighbouring logic on the same clock
set control_inputs [get_ports {cfg_enable cfg_mode}]
set_input_delay -max [expr {0.3 * $period}] -clock clk $control_inputs
set_input_delay -min 0.5 -clock clk $control_inputs
set_output_delay -max [expr {0.3 * $period}] -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]

# en, en_idet and acquire drive the analog enables and the offset loop's bandwidth,
# which have no clock of their own
set_output_delay -max [expr {0.3 * $period}] -clock clk [get_ports {en en_idet acquire}]
set_output_delay -min 0.0 -clock clk [get_ports {en en_idet acquire}]

# rst_n is asynchronous and reaches the design through its own synchroniser
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
