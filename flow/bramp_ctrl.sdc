current_design bramp_ctrl

set clk_period 50.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ports
set async_inputs [get_ports {rst_n cmp}]
set sync_inputs [get_ports {cal_start az_start ramp_start ramp_down ramp_from[*] ramp_count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

set_input_delay $io_delay -clock clk $sync_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n and cmp have no phase relation to clk (cmp has its own synchroniser).
# They are bounded to one period from the port and keep no hold or removal check.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency $clk_period -from $async_inputs
set_false_path -hold -from $async_inputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
