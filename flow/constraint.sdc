current_design sendal_taps_ctrl

# CLOCK
set period [expr {1000.0 / 24.576}]
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DIN is launched on the falling CLK edge. Stage 1 takes D1 on the next rising edge with its
# clock up to 0.5 ns late, so D1 must hold for that and the flop's own hold time.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports DIN]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports DIN]
set_output_delay -clock clk -max 1.0 [get_ports D1]
set_output_delay -clock clk -min -0.6 [get_ports D1]

# EN and RANGE are asynchronous and enter through two-flop synchronisers, and BIAS_EN and
# RANGE_B are levels for the analog blocks. These paths keep a bound of a quarter period and
# no hold check. EN's release reaches every other reset pin too, whose flops hold their reset
# value at that edge because only the synchronised EN lets them move.
set_input_delay -clock clk 0.0 [get_ports {EN RANGE}]
set_output_delay -clock clk 0.0 [get_ports {BIAS_EN RANGE_B}]
set_max_delay -ignore_clock_latency [expr {$period / 4}] -from [get_ports {EN RANGE}]
set_max_delay -ignore_clock_latency [expr {$period / 4}] -to [get_ports {BIAS_EN RANGE_B}]
set_false_path -hold -from [get_ports {EN RANGE}]
set_false_path -hold -to [get_ports {BIAS_EN RANGE_B}]
