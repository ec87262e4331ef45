# Phase logic at 500 kHz
current_design phasegen

set clk_period 2000.0
set port_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port environment
set inputs [list [get_ports rst_n] [get_ports en] [get_ports rst_n_late] [get_ports en_late]]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Port delays
set_input_delay -clock clk -max [expr {$clk_period * $port_share}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $port_share}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Asynchronous inputs
# The four clears bear no relation to clk, so their hold and removal checks are dropped
# and only the setup side keeps a bound. Timed against a zero minimum delay, hold repair
# put delay gates into the clear of HOLD, which must act at once.
set_false_path -hold -from $inputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
