# CLOCK
create_clock -name clk -period 10 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The engine takes the macro's CLK beside pitram_ctrl. Q changes with a read, no earlier than 1 ns after the
# edge (1.4 ns at ff) and within the 5 ns access limit. Each output passes at most one mux2 into a
# pitram_ctrl flop, so it must settle 1 ns before the next edge and must not change in the first 0.3 ns,
# which cover that flop's buf_8 clock and its hold.
set inputs [get_ports {q[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_load 0.005 $outputs
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min -0.3 $outputs

# RST_N is asserted asynchronously and released through the engine's two-flop synchroniser, so its path
# to the synchroniser's resets has a bound but no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
