current_design wastro_logic

# CLOCK
# 50 MHz is the fastest clock the macro takes on clk.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
# Before the tree this gives -clock clk. Read again after it, the budgets count from the mean arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 8.0 [get_ports step]
set_input_delay {*}$outside -min 0.5 [get_ports step]

set synchronous_outputs [get_ports {state[*] first unit_x[*] unit_x0_n side_x_n}]
set_output_delay {*}$outside -max 8.0 $synchronous_outputs
set_output_delay {*}$outside -min 0.0 $synchronous_outputs

# STATIC AND ASYNCHRONOUS PORTS
# These delays only give the bounds below their start and end points.
set_input_delay {*}$outside 0.0 [get_ports {rst_n trim[*]}]
set_output_delay {*}$outside 0.0 [get_ports {seg[*] bin[*]}]

# rst_n is asynchronous and its release is synchronised, so the pin keeps a bound of half a
# period to the synchroniser and no removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim is static while the sequencer runs and reaches only the decoder's outputs, so its
# paths keep a bound of one period and no hold check.
set_max_delay 20.0 -from [get_ports {trim[*]}] -to [get_ports {seg[*] bin[*]}]
set_false_path -hold -from [get_ports {trim[*]}]
