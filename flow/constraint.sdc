current_design sequencer

# clock
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]
set_load 0.02 [get_ports {bias_en ready}]

# en only clears the flops and its release is caught by the synchroniser, so it gets a bound instead of a clocked budget
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs
set_output_delay -clock clk -max 40 [get_ports {bias_en ready}]
set_output_delay -clock clk -min 0 [get_ports {bias_en ready}]
