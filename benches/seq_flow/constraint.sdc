# seq timing constraints

current_design seq

# 4.096 MHz, running in power-down too
create_clock -name clk -period 244.140625 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# en and rst_n are asynchronous and reach only the synchronizer, the
# asynchronous resets and the pd gate
set_false_path -from [get_ports {en rst_n}]

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
