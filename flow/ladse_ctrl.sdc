# ladse_ctrl constraints
current_design ladse_ctrl

# clock: 6.4 MHz, 32 cycles a conversion
create_clock -name clk -period 156.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate: 5 % on cells and nets, early and late, so that the flow repairs what is judged
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: kit buffers drive the pins, each output sees about 5 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# cmp: the SR latch's decision, taken while CLK is low (comparator 4.1 ns at slow_cold)
set_input_delay -clock clk -clock_fall -max 15 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp]

# sigma_sel: static while converting; a fifth of the period as if it were clocked, no hold check
set_input_delay -clock clk -max 31.25 [get_ports {sigma_sel[*]}]
set_input_delay -clock clk -min 0 [get_ports {sigma_sel[*]}]
set_false_path -hold -from [get_ports {sigma_sel[*]}]

# rst_n, pd: asynchronous assert, release through the two-flop synchroniser; the clock is for
# check_setup, the max_delay replaces its recovery check and bounds the assert path, no hold check
set_input_delay -clock clk 0 [get_ports {rst_n pd}]
set_max_delay -ignore_clock_latency 20 -from [get_ports {rst_n pd}]
set_false_path -hold -from [get_ports {rst_n pd}]

# outputs: to the analog blocks (CMP_EN_N gates CMP_CLK while CLK is low) and the consumer
set_output_delay -clock clk -max 31.25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
