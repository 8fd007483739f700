current_design odira_seq

set period 25.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drivers and loads
set synchronous [get_ports {gain[*] fine[*]}]
set asynchronous [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
# each enable feeds a sg13g2_buf_2 and a sg13g2_inv_2 (8 fF) and its wire, while
# core_en and ready feed one sg13g2_buf_1
set_load 0.02 [get_ports {bias_en lo_en blk[*] f[*]}]
set_load 0.01 [get_ports {core_en ready}]

# port budgets
set_input_delay -clock clk -max 10.0 $synchronous
set_input_delay -clock clk -min 1.0 $synchronous
set_input_delay -clock clk -max 2.0 $asynchronous
set_input_delay -clock clk -min 0.5 $asynchronous
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en only enters the two-flop synchroniser and rst_n is asserted without a clock,
# so both are asynchronous to clk; they keep a bound on their wires but no hold check
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
