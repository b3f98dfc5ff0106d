current_design sar_cal

# CLOCK
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides on the falling clock edge, when cmp_clk rises.
set_input_delay -clock clk -clock_fall -max 50 [get_ports above]
set_input_delay -clock clk -clock_fall -min 2 [get_ports above]

# rst_n is asynchronous and meets only the first stage of the synchronizer, so it keeps a bound
# on its delay but no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_output_delay -clock clk -max 50 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] done}]

# cmp_clk is the comparator's clock, gated from clk inside the block, and carries no output delay,
# so its path to the comparator is not timed here.
